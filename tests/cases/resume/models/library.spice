* Model library that ngspice refuses whichever section a deck names: it reads
* the file whole, and fast/parameters.spice puts a file name on a '+' line.

.param shared_top = 1

.lib fast
.INCLUDE "fast/parameters.spice"
.Lib 'shared/corners.spice' typical
.endl fast

.lib slow
.include slow_parameters.spice
.endl slow

* Names a file that is not there
.lib missing
.include "absent.spice"
.endl missing

* A .lib line inside a section must name a file and its section
.lib garbled
.lib "fast/parameters.spice"
.endl garbled
