* Parameters that every section shares
.param rshared = 2k
