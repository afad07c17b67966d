* run at tt, 3.3 v, 27 c
.option seed=2 
.end
