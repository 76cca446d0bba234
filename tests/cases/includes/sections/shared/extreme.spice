* Opened with corners.spice, though no section that the deck names reads it
.param rextreme = 6k
