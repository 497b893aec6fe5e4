* tt
.param MC_MM_SWITCH=1
.option seed=2 
.temp 27
