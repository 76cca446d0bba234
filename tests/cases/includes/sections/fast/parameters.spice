* Fast parameters, with an include taken from this folder
.param rfast = 1k
.inc ../shared/common.spice
