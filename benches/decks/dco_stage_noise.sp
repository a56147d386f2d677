* one ring stage held at bias points of the cycle, drain noise into its output
.include %HEADER%

* SUPPLY AND BIAS
* The pull-up and pull-down halves drive the output through separate held nodes, so that each
* half's noise is read on its own; a noiseless mirror copies each holding current into 1 ohm.
Vdd vdd 0 {vdd}
Vin in 0 dc 0
Vup out_p 0 dc 0
Vdown out_n 0 dc 0
Fup 0 sense_p Vup 1
Rup sense_p 0 1 noisy=0
Fdown 0 sense_n Vdown 1
Rdown sense_n 0 1 noisy=0

* CALIBRATION
* A resistor read through the same mirror, whose noise is 4kT/R at the corner's temperature.
Rcal cal 0 %CAL_OHM%
Vcal cal 0 dc 0 ac 1
Fcal 0 sense_c Vcal 1
Rcal_sense sense_c 0 1 noisy=0

* STAGE
%STAGE%

.control
set wr_singlescale
set wr_vecnames
%POINTS%
.endc
.end
