offset: whole channel
.option seed=1 
