.subckt dco vdd vss band6 band5 band4 band3 band2 band1 band0 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ck

* RING
Npstarve_b pstack_b vss vdd vdd pmos_rvt l=40n nfin=24  $ always-on header: light starving, l=40n for flicker
Npring_b ring_b ring_a pstack_b vdd pmos_rvt l=40n nfin=24  $ 24 fins: bank caps, not self load, set the period
Nnring_b ring_b ring_a nstack_b vss nmos_rvt l=40n nfin=24  $ same fins as pull-up: balanced edges
Nnstarve_b nstack_b vdd vss vss nmos_rvt l=40n nfin=24  $ always-on footer: mirror of the header
Npstarve_c pstack_c vss vdd vdd pmos_rvt l=40n nfin=24  $ always-on header: light starving, l=40n for flicker
Npring_c ring_c ring_b pstack_c vdd pmos_rvt l=40n nfin=24  $ 24 fins: bank caps, not self load, set the period
Nnring_c ring_c ring_b nstack_c vss nmos_rvt l=40n nfin=24  $ same fins as pull-up: balanced edges
Nnstarve_c nstack_c vdd vss vss nmos_rvt l=40n nfin=24  $ always-on footer: mirror of the header
Npstarve_a pstack_a vss vdd vdd pmos_rvt l=40n nfin=24  $ always-on header: light starving, l=40n for flicker
Npring_a ring_a ring_c pstack_a vdd pmos_rvt l=40n nfin=24  $ 24 fins: bank caps, not self load, set the period
Nnring_a ring_a ring_c nstack_a vss nmos_rvt l=40n nfin=24  $ same fins as pull-up: balanced edges
Nnstarve_a nstack_a vdd vss vss nmos_rvt l=40n nfin=24  $ always-on footer: mirror of the header

* BAND BANK
Cband6_a ring_a tap_band6_a {14705e-18*cscale}  $ weight 64 band LSB on this node
Nband6_a tap_band6_a band6 vdd vdd pmos_slvt l=20n nfin=44  $ 44 fins: on-resistance x cap well under one edge; set bit opens it
Cband6_b ring_b tap_band6_b {14705e-18*cscale}  $ weight 64 band LSB on this node
Nband6_b tap_band6_b band6 vdd vdd pmos_slvt l=20n nfin=44  $ 44 fins: on-resistance x cap well under one edge; set bit opens it
Cband6_c ring_c tap_band6_c {14705e-18*cscale}  $ weight 64 band LSB on this node
Nband6_c tap_band6_c band6 vdd vdd pmos_slvt l=20n nfin=44  $ 44 fins: on-resistance x cap well under one edge; set bit opens it
Cband5_a ring_a tap_band5_a {7430e-18*cscale}  $ weight 32 band LSB on this node
Nband5_a tap_band5_a band5 vdd vdd pmos_slvt l=20n nfin=22  $ 22 fins: on-resistance x cap well under one edge; set bit opens it
Cband5_b ring_b tap_band5_b {7430e-18*cscale}  $ weight 32 band LSB on this node
Nband5_b tap_band5_b band5 vdd vdd pmos_slvt l=20n nfin=22  $ 22 fins: on-resistance x cap well under one edge; set bit opens it
Cband5_c ring_c tap_band5_c {7430e-18*cscale}  $ weight 32 band LSB on this node
Nband5_c tap_band5_c band5 vdd vdd pmos_slvt l=20n nfin=22  $ 22 fins: on-resistance x cap well under one edge; set bit opens it
Cband4_a ring_a tap_band4_a {3780e-18*cscale}  $ weight 16 band LSB on this node
Nband4_a tap_band4_a band4 vdd vdd pmos_slvt l=20n nfin=11  $ 11 fins: on-resistance x cap well under one edge; set bit opens it
Cband4_b ring_b tap_band4_b {3780e-18*cscale}  $ weight 16 band LSB on this node
Nband4_b tap_band4_b band4 vdd vdd pmos_slvt l=20n nfin=11  $ 11 fins: on-resistance x cap well under one edge; set bit opens it
Cband4_c ring_c tap_band4_c {3780e-18*cscale}  $ weight 16 band LSB on this node
Nband4_c tap_band4_c band4 vdd vdd pmos_slvt l=20n nfin=11  $ 11 fins: on-resistance x cap well under one edge; set bit opens it
Cband3_a ring_a tap_band3_a {1952e-18*cscale}  $ weight 8 band LSB on this node
Nband3_a tap_band3_a band3 vdd vdd pmos_slvt l=20n nfin=6  $ 6 fins: on-resistance x cap well under one edge; set bit opens it
Cband3_b ring_b tap_band3_b {1952e-18*cscale}  $ weight 8 band LSB on this node
Nband3_b tap_band3_b band3 vdd vdd pmos_slvt l=20n nfin=6  $ 6 fins: on-resistance x cap well under one edge; set bit opens it
Cband3_c ring_c tap_band3_c {1952e-18*cscale}  $ weight 8 band LSB on this node
Nband3_c tap_band3_c band3 vdd vdd pmos_slvt l=20n nfin=6  $ 6 fins: on-resistance x cap well under one edge; set bit opens it
Cband2_a ring_a tap_band2_a {1036e-18*cscale}  $ weight 4 band LSB on this node
Nband2_a tap_band2_a band2 vdd vdd pmos_slvt l=20n nfin=3  $ 3 fins: on-resistance x cap well under one edge; set bit opens it
Cband2_b ring_b tap_band2_b {1036e-18*cscale}  $ weight 4 band LSB on this node
Nband2_b tap_band2_b band2 vdd vdd pmos_slvt l=20n nfin=3  $ 3 fins: on-resistance x cap well under one edge; set bit opens it
Cband2_c ring_c tap_band2_c {1036e-18*cscale}  $ weight 4 band LSB on this node
Nband2_c tap_band2_c band2 vdd vdd pmos_slvt l=20n nfin=3  $ 3 fins: on-resistance x cap well under one edge; set bit opens it
Cband1_a ring_a tap_band1_a {573e-18*cscale}  $ weight 2 band LSB on this node
Nband1_a tap_band1_a band1 vdd vdd pmos_slvt l=20n nfin=2  $ 2 fins: on-resistance x cap well under one edge; set bit opens it
Cband1_b ring_b tap_band1_b {573e-18*cscale}  $ weight 2 band LSB on this node
Nband1_b tap_band1_b band1 vdd vdd pmos_slvt l=20n nfin=2  $ 2 fins: on-resistance x cap well under one edge; set bit opens it
Cband1_c ring_c tap_band1_c {573e-18*cscale}  $ weight 2 band LSB on this node
Nband1_c tap_band1_c band1 vdd vdd pmos_slvt l=20n nfin=2  $ 2 fins: on-resistance x cap well under one edge; set bit opens it
Cband0_a ring_a tap_band0_a {335e-18*cscale}  $ weight 1 band LSB on this node
Nband0_a tap_band0_a band0 vdd vdd pmos_slvt l=20n nfin=1  $ 1 fins: on-resistance x cap well under one edge; set bit opens it
Cband0_b ring_b tap_band0_b {335e-18*cscale}  $ weight 1 band LSB on this node
Nband0_b tap_band0_b band0 vdd vdd pmos_slvt l=20n nfin=1  $ 1 fins: on-resistance x cap well under one edge; set bit opens it
Cband0_c ring_c tap_band0_c {335e-18*cscale}  $ weight 1 band LSB on this node
Nband0_c tap_band0_c band0 vdd vdd pmos_slvt l=20n nfin=1  $ 1 fins: on-resistance x cap well under one edge; set bit opens it

* FINE BANK
Cfine0 ring_a tap_fine0 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine0 tap_fine0 fine0 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine1 ring_b tap_fine1 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine1 tap_fine1 fine1 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine2 ring_c tap_fine2 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine2 tap_fine2 fine2 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine3 ring_a tap_fine3 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine3 tap_fine3 fine3 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine4 ring_b tap_fine4 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine4 tap_fine4 fine4 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine5 ring_c tap_fine5 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine5 tap_fine5 fine5 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine6 ring_a tap_fine6 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine6 tap_fine6 fine6 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine7 ring_b tap_fine7 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine7 tap_fine7 fine7 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine8 ring_c tap_fine8 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine8 tap_fine8 fine8 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine9 ring_a tap_fine9 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine9 tap_fine9 fine9 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine10 ring_b tap_fine10 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine10 tap_fine10 fine10 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine11 ring_c tap_fine11 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine11 tap_fine11 fine11 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine12 ring_a tap_fine12 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine12 tap_fine12 fine12 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine13 ring_b tap_fine13 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine13 tap_fine13 fine13 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine14 ring_c tap_fine14 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine14 tap_fine14 fine14 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine15 ring_a tap_fine15 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine15 tap_fine15 fine15 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine16 ring_b tap_fine16 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine16 tap_fine16 fine16 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine17 ring_c tap_fine17 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine17 tap_fine17 fine17 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine18 ring_a tap_fine18 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine18 tap_fine18 fine18 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine19 ring_b tap_fine19 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine19 tap_fine19 fine19 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine20 ring_c tap_fine20 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine20 tap_fine20 fine20 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine21 ring_a tap_fine21 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine21 tap_fine21 fine21 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine22 ring_b tap_fine22 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine22 tap_fine22 fine22 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine23 ring_c tap_fine23 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine23 tap_fine23 fine23 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine24 ring_a tap_fine24 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine24 tap_fine24 fine24 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine25 ring_b tap_fine25 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine25 tap_fine25 fine25 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine26 ring_c tap_fine26 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine26 tap_fine26 fine26 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine27 ring_a tap_fine27 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine27 tap_fine27 fine27 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine28 ring_b tap_fine28 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine28 tap_fine28 fine28 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine29 ring_c tap_fine29 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine29 tap_fine29 fine29 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine30 ring_a tap_fine30 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine30 tap_fine30 fine30 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine31 ring_b tap_fine31 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine31 tap_fine31 fine31 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine32 ring_c tap_fine32 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine32 tap_fine32 fine32 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine33 ring_a tap_fine33 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine33 tap_fine33 fine33 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine34 ring_b tap_fine34 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine34 tap_fine34 fine34 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine35 ring_c tap_fine35 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine35 tap_fine35 fine35 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine36 ring_a tap_fine36 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine36 tap_fine36 fine36 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine37 ring_b tap_fine37 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine37 tap_fine37 fine37 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine38 ring_c tap_fine38 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine38 tap_fine38 fine38 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine39 ring_a tap_fine39 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine39 tap_fine39 fine39 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine40 ring_b tap_fine40 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine40 tap_fine40 fine40 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine41 ring_c tap_fine41 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine41 tap_fine41 fine41 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine42 ring_a tap_fine42 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine42 tap_fine42 fine42 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine43 ring_b tap_fine43 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine43 tap_fine43 fine43 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine44 ring_c tap_fine44 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine44 tap_fine44 fine44 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine45 ring_a tap_fine45 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine45 tap_fine45 fine45 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine46 ring_b tap_fine46 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine46 tap_fine46 fine46 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine47 ring_c tap_fine47 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine47 tap_fine47 fine47 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine48 ring_a tap_fine48 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine48 tap_fine48 fine48 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine49 ring_b tap_fine49 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine49 tap_fine49 fine49 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine50 ring_c tap_fine50 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine50 tap_fine50 fine50 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine51 ring_a tap_fine51 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine51 tap_fine51 fine51 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine52 ring_b tap_fine52 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine52 tap_fine52 fine52 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine53 ring_c tap_fine53 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine53 tap_fine53 fine53 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine54 ring_a tap_fine54 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine54 tap_fine54 fine54 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine55 ring_b tap_fine55 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine55 tap_fine55 fine55 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine56 ring_c tap_fine56 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine56 tap_fine56 fine56 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine57 ring_a tap_fine57 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine57 tap_fine57 fine57 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine58 ring_b tap_fine58 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine58 tap_fine58 fine58 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine59 ring_c tap_fine59 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine59 tap_fine59 fine59 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine60 ring_a tap_fine60 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine60 tap_fine60 fine60 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine61 ring_b tap_fine61 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine61 tap_fine61 fine61 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring
Cfine62 ring_c tap_fine62 {79.5e-18*cscale}  $ one fine LSB with the tap's off capacitance
Nfine62 tap_fine62 fine62 vdd vdd pmos_rvt l=20n nfin=1  $ smallest switch: least off capacitance left on the ring

* OUTPUT BUFFER
Npck1 ck_pre ring_c vdd vdd pmos_rvt l=20n nfin=3  $ 3 fins: small against the ring node's 24-fin drive
Nnck1 ck_pre ring_c vss vss nmos_rvt l=20n nfin=3  $ 3 fins: small against the ring node's 24-fin drive
Npck2 ck ck_pre vdd vdd pmos_rvt l=20n nfin=10  $ 10 fins: outbuf input and divider clock at fanout of about 3
Nnck2 ck ck_pre vss vss nmos_rvt l=20n nfin=10  $ 10 fins: outbuf input and divider clock at fanout of about 3

* WIRES
Cw_ring_a ring_a vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_ring_b ring_b vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_ring_c ring_c vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_pstack_a pstack_a vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_pstack_b pstack_b vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_pstack_c pstack_c vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_nstack_a nstack_a vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_nstack_b nstack_b vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_nstack_c nstack_c vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_band6_a tap_band6_a vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_band6_b tap_band6_b vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_band6_c tap_band6_c vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_band5_a tap_band5_a vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_band5_b tap_band5_b vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_band5_c tap_band5_c vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_band4_a tap_band4_a vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_band4_b tap_band4_b vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_band4_c tap_band4_c vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_band3_a tap_band3_a vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_band3_b tap_band3_b vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_band3_c tap_band3_c vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_band2_a tap_band2_a vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_band2_b tap_band2_b vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_band2_c tap_band2_c vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_band1_a tap_band1_a vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_band1_b tap_band1_b vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_band1_c tap_band1_c vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_band0_a tap_band0_a vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_band0_b tap_band0_b vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_band0_c tap_band0_c vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine0 tap_fine0 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine1 tap_fine1 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine2 tap_fine2 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine3 tap_fine3 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine4 tap_fine4 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine5 tap_fine5 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine6 tap_fine6 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine7 tap_fine7 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine8 tap_fine8 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine9 tap_fine9 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine10 tap_fine10 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine11 tap_fine11 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine12 tap_fine12 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine13 tap_fine13 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine14 tap_fine14 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine15 tap_fine15 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine16 tap_fine16 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine17 tap_fine17 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine18 tap_fine18 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine19 tap_fine19 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine20 tap_fine20 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine21 tap_fine21 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine22 tap_fine22 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine23 tap_fine23 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine24 tap_fine24 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine25 tap_fine25 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine26 tap_fine26 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine27 tap_fine27 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine28 tap_fine28 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine29 tap_fine29 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine30 tap_fine30 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine31 tap_fine31 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine32 tap_fine32 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine33 tap_fine33 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine34 tap_fine34 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine35 tap_fine35 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine36 tap_fine36 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine37 tap_fine37 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine38 tap_fine38 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine39 tap_fine39 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine40 tap_fine40 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine41 tap_fine41 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine42 tap_fine42 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine43 tap_fine43 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine44 tap_fine44 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine45 tap_fine45 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine46 tap_fine46 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine47 tap_fine47 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine48 tap_fine48 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine49 tap_fine49 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine50 tap_fine50 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine51 tap_fine51 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine52 tap_fine52 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine53 tap_fine53 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine54 tap_fine54 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine55 tap_fine55 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine56 tap_fine56 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine57 tap_fine57 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine58 tap_fine58 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine59 tap_fine59 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine60 tap_fine60 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine61 tap_fine61 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_tap_fine62 tap_fine62 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_ck_pre ck_pre vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_ck ck vss {wire_ff*cscale*1e-15}  $ local wire estimate
.ends dco
