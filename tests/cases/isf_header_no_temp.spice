* tt
.param corner_factor=1
.option seed=1 
