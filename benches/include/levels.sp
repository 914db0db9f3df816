* bench reference levels; vref sets the lsb, and 0.332 v centres the threshold of 25 codes on 0.5 pe at ss_cold
.param vref_level=0.332 vmid_level=0.8
* input bias behind the termination and the inn resistor, above the clamp's 6 ma point
.param vin_bias_level=0.5
