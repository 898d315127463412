* run at tt, 3.3 V, 27 C
.param iload=0.0
.param iload = 0
.param code = 8
.param cload = 10p
.param bit0 = {code - 2*floor(code/2)}
.param iload=0.0
.end
