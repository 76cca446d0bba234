* Model library of the include walk: two sections. ngspice reads the file
* whole, so every .include in it is opened, but only the named section's
* .lib lines are followed.
.include "top.spice"

.lib fast
.INCLUDE "fast/parameters.spice"
.Lib 'shared/corners.spice' typical
.endl fast

.lib slow
.include slow_parameters.spice
.lib "shared/unused.spice" typical
.endl slow
