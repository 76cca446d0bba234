* Named by the slow section only
.lib typical
.param runused = 7k
.endl typical
