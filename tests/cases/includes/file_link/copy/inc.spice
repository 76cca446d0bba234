../real/inc.spice