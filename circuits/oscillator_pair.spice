* Oscillator pair, the core that is drawn with mirror-symmetric timing nets
.subckt oscillator_pair ctrlp ctrln pulsep pulsen vbn vdda vss
xp ctrlp pulsep vbn vdda vss oscillator
xn ctrln pulsen vbn vdda vss oscillator
.ends oscillator_pair
