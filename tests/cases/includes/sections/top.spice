* Read with the library, kept by no section
.param which = 9
