* corner whose card is missing
.include noise_card_nokit.pm
.param vdd=0.7
