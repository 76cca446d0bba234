* Included through a linked folder
.include ../val.spice
