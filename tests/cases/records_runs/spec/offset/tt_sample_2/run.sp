offset: whole channel
.option seed=2 
