* Two corners, of which the fast section reads typical
.lib typical
.param rcorner = 4k
.endl typical

.lib extreme
.include "extreme.spice"
.endl extreme
