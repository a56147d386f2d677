* model card with flicker noise parameters
.model nmos_test bsimcmg_va type = 1
+version = 107             bulkmod = 1
+noia    = 6.25e+041       noib    = 3.125e+026
