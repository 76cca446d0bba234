* Reached through a statement continued on its next line
.param rcontinued = 3k
