* a stand-in of the kit's combined library, with sections of its shapes

* typical
.lib tt
.param MC_MM_SWITCH=0
.param corner_factor=1

.include continuous/models_fet.spice
* legacy models
.include 'corners/tt.spice'
.endl tt

.lib tt_mm
.param MC_MM_SWITCH=1
.include /elsewhere/models_fet.spice
.endl tt_mm

.lib nested
.param MC_MM_SWITCH=0
.lib sky130.lib.spice tt
.endl nested

.lib bare
.param MC_MM_SWITCH=0
.endl bare

.lib open
.include continuous/models_fet.spice
