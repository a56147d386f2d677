.subckt dco vdd vss band6 band5 band4 band3 band2 band1 band0 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ck

* RING
* Every ring and band switch device is slvt, which spreads least in drive from ss_hot to ff_cold,
* so one bank covers the corners. A 40 nm channel (flicker) is two 20 nm devices in series.
Nphead1_a phead_a vss vdd vdd pmos_slvt l=20n nfin=240  $ header, gate at vss: always on, starves the stage lightly
Nphead2_a pstack_a vss phead_a vdd pmos_slvt l=20n nfin=240  $ header, second half of the 40 nm channel
Npring1_a pring_a ring_c pstack_a vdd pmos_slvt l=20n nfin=240  $ 240 fins: 1.5 mW at 5 GHz (tt), phase noise falls as power rises
Npring2_a ring_a ring_c pring_a vdd pmos_slvt l=20n nfin=240  $ pull-up, second half of the 40 nm channel
Nnring2_a ring_a ring_c nring_a vss nmos_slvt l=20n nfin=240  $ same fins as the pull-up: balanced edges
Nnring1_a nring_a ring_c nstack_a vss nmos_slvt l=20n nfin=240  $ pull-down, second half of the 40 nm channel
Nnfoot2_a nstack_a vdd nfoot_a vss nmos_slvt l=20n nfin=240  $ footer, gate at vdd: mirror of the header
Nnfoot1_a nfoot_a vdd vss vss nmos_slvt l=20n nfin=240  $ footer, second half of the 40 nm channel
Nphead1_b phead_b vss vdd vdd pmos_slvt l=20n nfin=240  $ header, gate at vss: always on, starves the stage lightly
Nphead2_b pstack_b vss phead_b vdd pmos_slvt l=20n nfin=240  $ header, second half of the 40 nm channel
Npring1_b pring_b ring_a pstack_b vdd pmos_slvt l=20n nfin=240  $ 240 fins: 1.5 mW at 5 GHz (tt), phase noise falls as power rises
Npring2_b ring_b ring_a pring_b vdd pmos_slvt l=20n nfin=240  $ pull-up, second half of the 40 nm channel
Nnring2_b ring_b ring_a nring_b vss nmos_slvt l=20n nfin=240  $ same fins as the pull-up: balanced edges
Nnring1_b nring_b ring_a nstack_b vss nmos_slvt l=20n nfin=240  $ pull-down, second half of the 40 nm channel
Nnfoot2_b nstack_b vdd nfoot_b vss nmos_slvt l=20n nfin=240  $ footer, gate at vdd: mirror of the header
Nnfoot1_b nfoot_b vdd vss vss nmos_slvt l=20n nfin=240  $ footer, second half of the 40 nm channel
Nphead1_c phead_c vss vdd vdd pmos_slvt l=20n nfin=240  $ header, gate at vss: always on, starves the stage lightly
Nphead2_c pstack_c vss phead_c vdd pmos_slvt l=20n nfin=240  $ header, second half of the 40 nm channel
Npring1_c pring_c ring_b pstack_c vdd pmos_slvt l=20n nfin=240  $ 240 fins: 1.5 mW at 5 GHz (tt), phase noise falls as power rises
Npring2_c ring_c ring_b pring_c vdd pmos_slvt l=20n nfin=240  $ pull-up, second half of the 40 nm channel
Nnring2_c ring_c ring_b nring_c vss nmos_slvt l=20n nfin=240  $ same fins as the pull-up: balanced edges
Nnring1_c nring_c ring_b nstack_c vss nmos_slvt l=20n nfin=240  $ pull-down, second half of the 40 nm channel
Nnfoot2_c nstack_c vdd nfoot_c vss nmos_slvt l=20n nfin=240  $ footer, gate at vdd: mirror of the header
Nnfoot1_c nfoot_c vdd vss vss nmos_slvt l=20n nfin=240  $ footer, second half of the 40 nm channel

* RANGE
Cfixed_a ring_a vss {33e-15*cscale}  $ puts the fastest code near 6.9 GHz at ss_hot, so the bank spans only the corners' spread
Cfixed_b ring_b vss {33e-15*cscale}  $ puts the fastest code near 6.9 GHz at ss_hot, so the bank spans only the corners' spread
Cfixed_c ring_c vss {33e-15*cscale}  $ puts the fastest code near 6.9 GHz at ss_hot, so the bank spans only the corners' spread

* BAND BANK
* Every band bit is one cell scaled by its weight (capacitor, switch fins, keeper fins and keeper
* resistor), so the bits keep their ratios at every frequency and the carries of one level are equal
* wherever they lie in the range. A set bit turns its switch off and takes its capacitor out.
* The keeper ties an off tap to vss, which keeps the tap's top below vdd, where the switch stays off,
* and settles the tap with a time constant of about 0.2 ns. Its resistor holds it at 6 times the
* capacitor's impedance at 5 GHz for every bit: a keeper near that impedance leaves a share of its
* capacitor in circuit that falls with frequency, so an unscaled keeper moves each bit's weight its
* own way.
* The tap wire is the one load that does not scale, so the small bits' capacitors are sized with it.
Cband6_a ring_a tap_band6_a {153.5e-15*cscale}  $ weight 64
Nband6_a tap_band6_a band6 vdd vdd pmos_slvt l=20n nfin=320  $ 5 fins a weight unit: switch RC under 2 ps
Nkeep_band6_a keep_band6_a band6 vss vss nmos_sram l=20n nfin=64  $ sram, 1 fin a weight unit: about a tenth of the keeper
Rkeep_band6_a tap_band6_a keep_band6_a {1138*rscale}  $ keeper at 6 times the capacitor's impedance at 5 GHz
Cband6_b ring_b tap_band6_b {153.5e-15*cscale}  $ weight 64
Nband6_b tap_band6_b band6 vdd vdd pmos_slvt l=20n nfin=320  $ 5 fins a weight unit: switch RC under 2 ps
Nkeep_band6_b keep_band6_b band6 vss vss nmos_sram l=20n nfin=64  $ sram, 1 fin a weight unit: about a tenth of the keeper
Rkeep_band6_b tap_band6_b keep_band6_b {1138*rscale}  $ keeper at 6 times the capacitor's impedance at 5 GHz
Cband6_c ring_c tap_band6_c {153.5e-15*cscale}  $ weight 64
Nband6_c tap_band6_c band6 vdd vdd pmos_slvt l=20n nfin=320  $ 5 fins a weight unit: switch RC under 2 ps
Nkeep_band6_c keep_band6_c band6 vss vss nmos_sram l=20n nfin=64  $ sram, 1 fin a weight unit: about a tenth of the keeper
Rkeep_band6_c tap_band6_c keep_band6_c {1138*rscale}  $ keeper at 6 times the capacitor's impedance at 5 GHz
Cband5_a ring_a tap_band5_a {76.78e-15*cscale}  $ weight 32
Nband5_a tap_band5_a band5 vdd vdd pmos_slvt l=20n nfin=160  $ 5 fins a weight unit: switch RC under 2 ps
Nkeep_band5_a keep_band5_a band5 vss vss nmos_sram l=20n nfin=32  $ sram, 1 fin a weight unit: about a tenth of the keeper
Rkeep_band5_a tap_band5_a keep_band5_a {2275*rscale}  $ keeper at 6 times the capacitor's impedance at 5 GHz
Cband5_b ring_b tap_band5_b {76.78e-15*cscale}  $ weight 32
Nband5_b tap_band5_b band5 vdd vdd pmos_slvt l=20n nfin=160  $ 5 fins a weight unit: switch RC under 2 ps
Nkeep_band5_b keep_band5_b band5 vss vss nmos_sram l=20n nfin=32  $ sram, 1 fin a weight unit: about a tenth of the keeper
Rkeep_band5_b tap_band5_b keep_band5_b {2275*rscale}  $ keeper at 6 times the capacitor's impedance at 5 GHz
Cband5_c ring_c tap_band5_c {76.78e-15*cscale}  $ weight 32
Nband5_c tap_band5_c band5 vdd vdd pmos_slvt l=20n nfin=160  $ 5 fins a weight unit: switch RC under 2 ps
Nkeep_band5_c keep_band5_c band5 vss vss nmos_sram l=20n nfin=32  $ sram, 1 fin a weight unit: about a tenth of the keeper
Rkeep_band5_c tap_band5_c keep_band5_c {2275*rscale}  $ keeper at 6 times the capacitor's impedance at 5 GHz
Cband4_a ring_a tap_band4_a {38.46e-15*cscale}  $ weight 16
Nband4_a tap_band4_a band4 vdd vdd pmos_slvt l=20n nfin=80  $ 5 fins a weight unit: switch RC under 2 ps
Nkeep_band4_a keep_band4_a band4 vss vss nmos_sram l=20n nfin=16  $ sram, 1 fin a weight unit: about a tenth of the keeper
Rkeep_band4_a tap_band4_a keep_band4_a {4541*rscale}  $ keeper at 6 times the capacitor's impedance at 5 GHz
Cband4_b ring_b tap_band4_b {38.46e-15*cscale}  $ weight 16
Nband4_b tap_band4_b band4 vdd vdd pmos_slvt l=20n nfin=80  $ 5 fins a weight unit: switch RC under 2 ps
Nkeep_band4_b keep_band4_b band4 vss vss nmos_sram l=20n nfin=16  $ sram, 1 fin a weight unit: about a tenth of the keeper
Rkeep_band4_b tap_band4_b keep_band4_b {4541*rscale}  $ keeper at 6 times the capacitor's impedance at 5 GHz
Cband4_c ring_c tap_band4_c {38.46e-15*cscale}  $ weight 16
Nband4_c tap_band4_c band4 vdd vdd pmos_slvt l=20n nfin=80  $ 5 fins a weight unit: switch RC under 2 ps
Nkeep_band4_c keep_band4_c band4 vss vss nmos_sram l=20n nfin=16  $ sram, 1 fin a weight unit: about a tenth of the keeper
Rkeep_band4_c tap_band4_c keep_band4_c {4541*rscale}  $ keeper at 6 times the capacitor's impedance at 5 GHz
Cband3_a ring_a tap_band3_a {19.3e-15*cscale}  $ weight 8
Nband3_a tap_band3_a band3 vdd vdd pmos_slvt l=20n nfin=40  $ 5 fins a weight unit: switch RC under 2 ps
Nkeep_band3_a keep_band3_a band3 vss vss nmos_sram l=20n nfin=8  $ sram, 1 fin a weight unit: about a tenth of the keeper
Rkeep_band3_a tap_band3_a keep_band3_a {9046*rscale}  $ keeper at 6 times the capacitor's impedance at 5 GHz
Cband3_b ring_b tap_band3_b {19.3e-15*cscale}  $ weight 8
Nband3_b tap_band3_b band3 vdd vdd pmos_slvt l=20n nfin=40  $ 5 fins a weight unit: switch RC under 2 ps
Nkeep_band3_b keep_band3_b band3 vss vss nmos_sram l=20n nfin=8  $ sram, 1 fin a weight unit: about a tenth of the keeper
Rkeep_band3_b tap_band3_b keep_band3_b {9046*rscale}  $ keeper at 6 times the capacitor's impedance at 5 GHz
Cband3_c ring_c tap_band3_c {19.3e-15*cscale}  $ weight 8
Nband3_c tap_band3_c band3 vdd vdd pmos_slvt l=20n nfin=40  $ 5 fins a weight unit: switch RC under 2 ps
Nkeep_band3_c keep_band3_c band3 vss vss nmos_sram l=20n nfin=8  $ sram, 1 fin a weight unit: about a tenth of the keeper
Rkeep_band3_c tap_band3_c keep_band3_c {9046*rscale}  $ keeper at 6 times the capacitor's impedance at 5 GHz
Cband2_a ring_a tap_band2_a {9.724e-15*cscale}  $ weight 4, sized with the tap wire
Nband2_a tap_band2_a band2 vdd vdd pmos_slvt l=20n nfin=20  $ 5 fins a weight unit: switch RC under 2 ps
Nkeep_band2_a keep_band2_a band2 vss vss nmos_sram l=20n nfin=4  $ sram, 1 fin a weight unit: about a tenth of the keeper
Rkeep_band2_a tap_band2_a keep_band2_a {1.794e+04*rscale}  $ keeper at 6 times the capacitor's impedance at 5 GHz
Cband2_b ring_b tap_band2_b {9.724e-15*cscale}  $ weight 4, sized with the tap wire
Nband2_b tap_band2_b band2 vdd vdd pmos_slvt l=20n nfin=20  $ 5 fins a weight unit: switch RC under 2 ps
Nkeep_band2_b keep_band2_b band2 vss vss nmos_sram l=20n nfin=4  $ sram, 1 fin a weight unit: about a tenth of the keeper
Rkeep_band2_b tap_band2_b keep_band2_b {1.794e+04*rscale}  $ keeper at 6 times the capacitor's impedance at 5 GHz
Cband2_c ring_c tap_band2_c {9.724e-15*cscale}  $ weight 4, sized with the tap wire
Nband2_c tap_band2_c band2 vdd vdd pmos_slvt l=20n nfin=20  $ 5 fins a weight unit: switch RC under 2 ps
Nkeep_band2_c keep_band2_c band2 vss vss nmos_sram l=20n nfin=4  $ sram, 1 fin a weight unit: about a tenth of the keeper
Rkeep_band2_c tap_band2_c keep_band2_c {1.794e+04*rscale}  $ keeper at 6 times the capacitor's impedance at 5 GHz
Cband1_a ring_a tap_band1_a {4.932e-15*cscale}  $ weight 2, sized with the tap wire
Nband1_a tap_band1_a band1 vdd vdd pmos_slvt l=20n nfin=10  $ 5 fins a weight unit: switch RC under 2 ps
Nkeep_band1_a keep_band1_a band1 vss vss nmos_sram l=20n nfin=2  $ sram, 1 fin a weight unit: about a tenth of the keeper
Rkeep_band1_a tap_band1_a keep_band1_a {3.532e+04*rscale}  $ keeper at 6 times the capacitor's impedance at 5 GHz
Cband1_b ring_b tap_band1_b {4.932e-15*cscale}  $ weight 2, sized with the tap wire
Nband1_b tap_band1_b band1 vdd vdd pmos_slvt l=20n nfin=10  $ 5 fins a weight unit: switch RC under 2 ps
Nkeep_band1_b keep_band1_b band1 vss vss nmos_sram l=20n nfin=2  $ sram, 1 fin a weight unit: about a tenth of the keeper
Rkeep_band1_b tap_band1_b keep_band1_b {3.532e+04*rscale}  $ keeper at 6 times the capacitor's impedance at 5 GHz
Cband1_c ring_c tap_band1_c {4.932e-15*cscale}  $ weight 2, sized with the tap wire
Nband1_c tap_band1_c band1 vdd vdd pmos_slvt l=20n nfin=10  $ 5 fins a weight unit: switch RC under 2 ps
Nkeep_band1_c keep_band1_c band1 vss vss nmos_sram l=20n nfin=2  $ sram, 1 fin a weight unit: about a tenth of the keeper
Rkeep_band1_c tap_band1_c keep_band1_c {3.532e+04*rscale}  $ keeper at 6 times the capacitor's impedance at 5 GHz
Cband0_a ring_a tap_band0_a {2.536e-15*cscale}  $ weight 1, sized with the tap wire
Nband0_a tap_band0_a band0 vdd vdd pmos_slvt l=20n nfin=5  $ 5 fins a weight unit: switch RC under 2 ps
Nkeep_band0_a keep_band0_a band0 vss vss nmos_sram l=20n nfin=1  $ sram, 1 fin a weight unit: about a tenth of the keeper
Rkeep_band0_a tap_band0_a keep_band0_a {6.851e+04*rscale}  $ keeper at 6 times the capacitor's impedance at 5 GHz
Cband0_b ring_b tap_band0_b {2.536e-15*cscale}  $ weight 1, sized with the tap wire
Nband0_b tap_band0_b band0 vdd vdd pmos_slvt l=20n nfin=5  $ 5 fins a weight unit: switch RC under 2 ps
Nkeep_band0_b keep_band0_b band0 vss vss nmos_sram l=20n nfin=1  $ sram, 1 fin a weight unit: about a tenth of the keeper
Rkeep_band0_b tap_band0_b keep_band0_b {6.851e+04*rscale}  $ keeper at 6 times the capacitor's impedance at 5 GHz
Cband0_c ring_c tap_band0_c {2.536e-15*cscale}  $ weight 1, sized with the tap wire
Nband0_c tap_band0_c band0 vdd vdd pmos_slvt l=20n nfin=5  $ 5 fins a weight unit: switch RC under 2 ps
Nkeep_band0_c keep_band0_c band0 vss vss nmos_sram l=20n nfin=1  $ sram, 1 fin a weight unit: about a tenth of the keeper
Rkeep_band0_c tap_band0_c keep_band0_c {6.851e+04*rscale}  $ keeper at 6 times the capacitor's impedance at 5 GHz

* FINE BANK
* One unit is 1/24 to 1/27 of a band step, 3.4 MHz at 5 GHz at ss_hot. With the switch off its capacitor
* sees the 2 fF tap load in series, so a doubled tap wire moves the LSB by about 5%, where a bare
* tap lost 25%. The units are spread evenly over the three ring nodes.
* A keeper strong enough to settle a tap this small in a few ns would ground it at 5 GHz and take
* out the LSB, so each off tap is held near vss by the leakage of an off device instead. The rvt
* switch leaks far less than the slvt tie, and a tap near vss lies far from the switch's turn-on,
* where its capacitance does not depend on the level.
* The switch's on-resistance in series with a unit takes out a share of the LSB that grows with
* frequency, while the band bits lose a little weight against the LSB toward the top of the range.
* Its 9 fins set the two against each other: across the range at ss_hot the band step in LSB rose by
* 2 with 6 fins and fell by 0.6 with 12.
Cfine0 ring_a tap_fine0 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine0_tap tap_fine0 vss {2e-15*cscale}  $ tap load
Nfine0 tap_fine0 fine0 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine0 tap_fine0 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine1 ring_b tap_fine1 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine1_tap tap_fine1 vss {2e-15*cscale}  $ tap load
Nfine1 tap_fine1 fine1 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine1 tap_fine1 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine2 ring_c tap_fine2 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine2_tap tap_fine2 vss {2e-15*cscale}  $ tap load
Nfine2 tap_fine2 fine2 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine2 tap_fine2 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine3 ring_a tap_fine3 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine3_tap tap_fine3 vss {2e-15*cscale}  $ tap load
Nfine3 tap_fine3 fine3 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine3 tap_fine3 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine4 ring_b tap_fine4 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine4_tap tap_fine4 vss {2e-15*cscale}  $ tap load
Nfine4 tap_fine4 fine4 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine4 tap_fine4 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine5 ring_c tap_fine5 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine5_tap tap_fine5 vss {2e-15*cscale}  $ tap load
Nfine5 tap_fine5 fine5 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine5 tap_fine5 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine6 ring_a tap_fine6 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine6_tap tap_fine6 vss {2e-15*cscale}  $ tap load
Nfine6 tap_fine6 fine6 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine6 tap_fine6 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine7 ring_b tap_fine7 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine7_tap tap_fine7 vss {2e-15*cscale}  $ tap load
Nfine7 tap_fine7 fine7 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine7 tap_fine7 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine8 ring_c tap_fine8 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine8_tap tap_fine8 vss {2e-15*cscale}  $ tap load
Nfine8 tap_fine8 fine8 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine8 tap_fine8 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine9 ring_a tap_fine9 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine9_tap tap_fine9 vss {2e-15*cscale}  $ tap load
Nfine9 tap_fine9 fine9 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine9 tap_fine9 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine10 ring_b tap_fine10 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine10_tap tap_fine10 vss {2e-15*cscale}  $ tap load
Nfine10 tap_fine10 fine10 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine10 tap_fine10 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine11 ring_c tap_fine11 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine11_tap tap_fine11 vss {2e-15*cscale}  $ tap load
Nfine11 tap_fine11 fine11 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine11 tap_fine11 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine12 ring_a tap_fine12 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine12_tap tap_fine12 vss {2e-15*cscale}  $ tap load
Nfine12 tap_fine12 fine12 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine12 tap_fine12 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine13 ring_b tap_fine13 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine13_tap tap_fine13 vss {2e-15*cscale}  $ tap load
Nfine13 tap_fine13 fine13 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine13 tap_fine13 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine14 ring_c tap_fine14 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine14_tap tap_fine14 vss {2e-15*cscale}  $ tap load
Nfine14 tap_fine14 fine14 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine14 tap_fine14 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine15 ring_a tap_fine15 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine15_tap tap_fine15 vss {2e-15*cscale}  $ tap load
Nfine15 tap_fine15 fine15 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine15 tap_fine15 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine16 ring_b tap_fine16 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine16_tap tap_fine16 vss {2e-15*cscale}  $ tap load
Nfine16 tap_fine16 fine16 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine16 tap_fine16 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine17 ring_c tap_fine17 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine17_tap tap_fine17 vss {2e-15*cscale}  $ tap load
Nfine17 tap_fine17 fine17 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine17 tap_fine17 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine18 ring_a tap_fine18 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine18_tap tap_fine18 vss {2e-15*cscale}  $ tap load
Nfine18 tap_fine18 fine18 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine18 tap_fine18 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine19 ring_b tap_fine19 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine19_tap tap_fine19 vss {2e-15*cscale}  $ tap load
Nfine19 tap_fine19 fine19 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine19 tap_fine19 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine20 ring_c tap_fine20 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine20_tap tap_fine20 vss {2e-15*cscale}  $ tap load
Nfine20 tap_fine20 fine20 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine20 tap_fine20 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine21 ring_a tap_fine21 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine21_tap tap_fine21 vss {2e-15*cscale}  $ tap load
Nfine21 tap_fine21 fine21 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine21 tap_fine21 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine22 ring_b tap_fine22 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine22_tap tap_fine22 vss {2e-15*cscale}  $ tap load
Nfine22 tap_fine22 fine22 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine22 tap_fine22 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine23 ring_c tap_fine23 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine23_tap tap_fine23 vss {2e-15*cscale}  $ tap load
Nfine23 tap_fine23 fine23 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine23 tap_fine23 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine24 ring_a tap_fine24 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine24_tap tap_fine24 vss {2e-15*cscale}  $ tap load
Nfine24 tap_fine24 fine24 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine24 tap_fine24 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine25 ring_b tap_fine25 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine25_tap tap_fine25 vss {2e-15*cscale}  $ tap load
Nfine25 tap_fine25 fine25 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine25 tap_fine25 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine26 ring_c tap_fine26 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine26_tap tap_fine26 vss {2e-15*cscale}  $ tap load
Nfine26 tap_fine26 fine26 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine26 tap_fine26 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine27 ring_a tap_fine27 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine27_tap tap_fine27 vss {2e-15*cscale}  $ tap load
Nfine27 tap_fine27 fine27 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine27 tap_fine27 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine28 ring_b tap_fine28 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine28_tap tap_fine28 vss {2e-15*cscale}  $ tap load
Nfine28 tap_fine28 fine28 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine28 tap_fine28 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine29 ring_c tap_fine29 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine29_tap tap_fine29 vss {2e-15*cscale}  $ tap load
Nfine29 tap_fine29 fine29 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine29 tap_fine29 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine30 ring_a tap_fine30 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine30_tap tap_fine30 vss {2e-15*cscale}  $ tap load
Nfine30 tap_fine30 fine30 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine30 tap_fine30 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine31 ring_b tap_fine31 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine31_tap tap_fine31 vss {2e-15*cscale}  $ tap load
Nfine31 tap_fine31 fine31 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine31 tap_fine31 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine32 ring_c tap_fine32 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine32_tap tap_fine32 vss {2e-15*cscale}  $ tap load
Nfine32 tap_fine32 fine32 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine32 tap_fine32 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine33 ring_a tap_fine33 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine33_tap tap_fine33 vss {2e-15*cscale}  $ tap load
Nfine33 tap_fine33 fine33 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine33 tap_fine33 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine34 ring_b tap_fine34 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine34_tap tap_fine34 vss {2e-15*cscale}  $ tap load
Nfine34 tap_fine34 fine34 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine34 tap_fine34 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine35 ring_c tap_fine35 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine35_tap tap_fine35 vss {2e-15*cscale}  $ tap load
Nfine35 tap_fine35 fine35 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine35 tap_fine35 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine36 ring_a tap_fine36 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine36_tap tap_fine36 vss {2e-15*cscale}  $ tap load
Nfine36 tap_fine36 fine36 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine36 tap_fine36 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine37 ring_b tap_fine37 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine37_tap tap_fine37 vss {2e-15*cscale}  $ tap load
Nfine37 tap_fine37 fine37 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine37 tap_fine37 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine38 ring_c tap_fine38 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine38_tap tap_fine38 vss {2e-15*cscale}  $ tap load
Nfine38 tap_fine38 fine38 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine38 tap_fine38 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine39 ring_a tap_fine39 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine39_tap tap_fine39 vss {2e-15*cscale}  $ tap load
Nfine39 tap_fine39 fine39 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine39 tap_fine39 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine40 ring_b tap_fine40 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine40_tap tap_fine40 vss {2e-15*cscale}  $ tap load
Nfine40 tap_fine40 fine40 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine40 tap_fine40 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine41 ring_c tap_fine41 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine41_tap tap_fine41 vss {2e-15*cscale}  $ tap load
Nfine41 tap_fine41 fine41 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine41 tap_fine41 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine42 ring_a tap_fine42 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine42_tap tap_fine42 vss {2e-15*cscale}  $ tap load
Nfine42 tap_fine42 fine42 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine42 tap_fine42 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine43 ring_b tap_fine43 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine43_tap tap_fine43 vss {2e-15*cscale}  $ tap load
Nfine43 tap_fine43 fine43 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine43 tap_fine43 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine44 ring_c tap_fine44 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine44_tap tap_fine44 vss {2e-15*cscale}  $ tap load
Nfine44 tap_fine44 fine44 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine44 tap_fine44 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine45 ring_a tap_fine45 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine45_tap tap_fine45 vss {2e-15*cscale}  $ tap load
Nfine45 tap_fine45 fine45 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine45 tap_fine45 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine46 ring_b tap_fine46 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine46_tap tap_fine46 vss {2e-15*cscale}  $ tap load
Nfine46 tap_fine46 fine46 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine46 tap_fine46 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine47 ring_c tap_fine47 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine47_tap tap_fine47 vss {2e-15*cscale}  $ tap load
Nfine47 tap_fine47 fine47 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine47 tap_fine47 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine48 ring_a tap_fine48 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine48_tap tap_fine48 vss {2e-15*cscale}  $ tap load
Nfine48 tap_fine48 fine48 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine48 tap_fine48 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine49 ring_b tap_fine49 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine49_tap tap_fine49 vss {2e-15*cscale}  $ tap load
Nfine49 tap_fine49 fine49 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine49 tap_fine49 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine50 ring_c tap_fine50 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine50_tap tap_fine50 vss {2e-15*cscale}  $ tap load
Nfine50 tap_fine50 fine50 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine50 tap_fine50 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine51 ring_a tap_fine51 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine51_tap tap_fine51 vss {2e-15*cscale}  $ tap load
Nfine51 tap_fine51 fine51 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine51 tap_fine51 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine52 ring_b tap_fine52 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine52_tap tap_fine52 vss {2e-15*cscale}  $ tap load
Nfine52 tap_fine52 fine52 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine52 tap_fine52 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine53 ring_c tap_fine53 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine53_tap tap_fine53 vss {2e-15*cscale}  $ tap load
Nfine53 tap_fine53 fine53 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine53 tap_fine53 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine54 ring_a tap_fine54 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine54_tap tap_fine54 vss {2e-15*cscale}  $ tap load
Nfine54 tap_fine54 fine54 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine54 tap_fine54 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine55 ring_b tap_fine55 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine55_tap tap_fine55 vss {2e-15*cscale}  $ tap load
Nfine55 tap_fine55 fine55 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine55 tap_fine55 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine56 ring_c tap_fine56 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine56_tap tap_fine56 vss {2e-15*cscale}  $ tap load
Nfine56 tap_fine56 fine56 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine56 tap_fine56 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine57 ring_a tap_fine57 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine57_tap tap_fine57 vss {2e-15*cscale}  $ tap load
Nfine57 tap_fine57 fine57 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine57 tap_fine57 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine58 ring_b tap_fine58 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine58_tap tap_fine58 vss {2e-15*cscale}  $ tap load
Nfine58 tap_fine58 fine58 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine58 tap_fine58 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine59 ring_c tap_fine59 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine59_tap tap_fine59 vss {2e-15*cscale}  $ tap load
Nfine59 tap_fine59 fine59 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine59 tap_fine59 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine60 ring_a tap_fine60 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine60_tap tap_fine60 vss {2e-15*cscale}  $ tap load
Nfine60 tap_fine60 fine60 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine60 tap_fine60 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine61 ring_b tap_fine61 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine61_tap tap_fine61 vss {2e-15*cscale}  $ tap load
Nfine61 tap_fine61 fine61 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine61 tap_fine61 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner
Cfine62 ring_c tap_fine62 {980e-18*cscale}  $ one fine LSB with the tap load in series
Cfine62_tap tap_fine62 vss {2e-15*cscale}  $ tap load
Nfine62 tap_fine62 fine62 vdd vdd pmos_rvt l=20n nfin=9  $ 9 rvt fins: band step in LSB flat across the range, and leaks far less than its tie
Ntie_fine62 tap_fine62 vss vss vss nmos_slvt l=20n nfin=2  $ tie: two off slvt fins outleak the switch at every corner

* OUTPUT BUFFER
Npck1 ck_pre ring_c vdd vdd pmos_slvt l=20n nfin=6  $ 6 fins: light load against the ring's 240-fin drive
Nnck1 ck_pre ring_c vss vss nmos_slvt l=20n nfin=6  $ 6 fins: matched to the p device
Npck2 ck ck_pre vdd vdd pmos_rvt l=20n nfin=16  $ 16 fins: outbuf input and divider clock
Nnck2 ck ck_pre vss vss nmos_rvt l=20n nfin=16  $ 16 fins: matched to the p device

* WIRES
Cw_ring_a ring_a vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_phead_a phead_a vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_pstack_a pstack_a vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_pring_a pring_a vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_nring_a nring_a vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_nstack_a nstack_a vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_nfoot_a nfoot_a vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_ring_b ring_b vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_phead_b phead_b vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_pstack_b pstack_b vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_pring_b pring_b vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_nring_b nring_b vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_nstack_b nstack_b vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_nfoot_b nfoot_b vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_ring_c ring_c vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_phead_c phead_c vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_pstack_c pstack_c vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_pring_c pring_c vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_nring_c nring_c vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_nstack_c nstack_c vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_nfoot_c nfoot_c vss {wire_ff*cscale*1e-15}  $ local wire estimate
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
Cw_keep_band6_a keep_band6_a vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_keep_band6_b keep_band6_b vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_keep_band6_c keep_band6_c vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_keep_band5_a keep_band5_a vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_keep_band5_b keep_band5_b vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_keep_band5_c keep_band5_c vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_keep_band4_a keep_band4_a vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_keep_band4_b keep_band4_b vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_keep_band4_c keep_band4_c vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_keep_band3_a keep_band3_a vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_keep_band3_b keep_band3_b vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_keep_band3_c keep_band3_c vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_keep_band2_a keep_band2_a vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_keep_band2_b keep_band2_b vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_keep_band2_c keep_band2_c vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_keep_band1_a keep_band1_a vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_keep_band1_b keep_band1_b vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_keep_band1_c keep_band1_c vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_keep_band0_a keep_band0_a vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_keep_band0_b keep_band0_b vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_keep_band0_c keep_band0_c vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_ck_pre ck_pre vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_ck ck vss {wire_ff*cscale*1e-15}  $ local wire estimate
.ends dco
