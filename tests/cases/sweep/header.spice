* tt q=5.0 temp=-40.0
.temp -40.0
.param vdd=1.8
.param q=5.0
