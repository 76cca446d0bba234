* Slow parameters, read by the slow section only
.param rslow = 5k
