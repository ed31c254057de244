* supplies and feeds
* every pin is fed without series resistance: with 10 ohm to vdd and 1 kohm to vnw and en,
* op and transients failed with nan at that node, mostly within microseconds of the enable edge
vidd vsup vdd 0
vinw wsrc vnw 0
vien ensrc en 0
vtrim2 trim2 0 0
vtrim1 trim1 vdd 0
vtrim0 trim0 vdd 0

* reference current, sourced into the pin, through the architecture's line of 100 fF
iref 0 iref {iref}
rirefpar iref 0 100G
cirefpar iref 0 100f

* device under test
xdut vdd 0 vnw iref en trim2 trim1 trim0 flag_hi flag_nom flag_lo lkm_top
cloadhi flag_hi 0 10f
cloadnom flag_nom 0 10f
cloadlo flag_lo 0 10f

* replica of the core's leakage, fed by copies of the pins
* the monitor's units of 2u, times 10000, drain at vdr = 5/12 of vdd
.param wmon=2u ngmon=1 nmon=70
erepsource repsource 0 vdd 0 1
erepwell repwell 0 vnw 0 1
erepdrain repfeed 0 vdd 0 {5/12}
vrep repdrain repfeed 0
xrep repdrain repsource repsource repwell sg13_lv_pmos w={wmon} l=0.13u ng={ngmon} m={10000*nmon} mm_ok=0
.save all @n.xrep.nsg13_lv_pmos[ids]

* corner temperature, read back for the target search
btemp tcorner 0 v=temper
rtemp tcorner 0 1
