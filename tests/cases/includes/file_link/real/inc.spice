* Included through a link to this file
.include val.spice
