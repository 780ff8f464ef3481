* a library that is not the kit's
.lib typical
.param corner=1
.endl typical
