* Names a file that the working folder also holds
.include val.spice
