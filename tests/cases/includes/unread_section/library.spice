* A section that the deck does not name includes a file that is not there
.lib tt
.param which = 1
.endl tt

.lib ss
.include "absent.spice"
.endl ss
