* run at tt, 3.3 V, 27 C
.param iload=10m
.param iload = 0
.param code = 8
.param iload=10m
.end
