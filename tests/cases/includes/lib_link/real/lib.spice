* Library reached through a link
.lib tt
.include val.spice
.endl tt
