* Slow parameters
.param which = 2
