.param which = 2
