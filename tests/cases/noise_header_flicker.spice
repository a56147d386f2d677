* corner with flicker
.include noise_card_plain.pm
.include noise_card_flicker.pm
.temp 25
.param vdd=0.7
