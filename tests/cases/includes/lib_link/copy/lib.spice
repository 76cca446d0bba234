../real/lib.spice