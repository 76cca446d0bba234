* Fast parameters, with a relative include taken from this folder
.param rfast = 1k
.inc ../shared/common.spice
.include
+ "../shared/continued.spice"
