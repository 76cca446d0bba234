* Shared by the fast section
.param which = 1
