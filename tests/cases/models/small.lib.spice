* made-up model library in the kit's layout, for the model trimming tests
.lib tt
.param corner_factor=1
.include "parts/params.spice"
.include "parts/devices.spice"
.endl tt

.lib ss
.param corner_factor=2
.endl ss
