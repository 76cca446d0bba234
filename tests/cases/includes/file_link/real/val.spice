.param which = 1
