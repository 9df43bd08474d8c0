* Device library of the cache tests, one section per process

.LIB tt
.include "tt/devices.spice"
.endl tt

.lib ss
.INC 'ss/devices.spice'
.endl ss
