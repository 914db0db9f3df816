* bench reference levels; vref sets the lsb, and 0.335 v puts 25 codes at 0.5 pe at ss_cold
.param vref_level=0.335 vmid_level=0.8
