offset: whole channel
.option seed=3 
