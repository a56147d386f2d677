* corner without flicker
.include noise_card_plain.pm
.temp 25
.param vdd=0.7
