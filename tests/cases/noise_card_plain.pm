* model card with no flicker noise parameter; the one below is commented out
.model nmos_test bsimcmg_va type = 1
+version = 107             bulkmod = 1
+tnom    = 25              eot     = 1e-009
* +noia = 6.25e39
