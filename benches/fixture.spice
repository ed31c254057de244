* supplies and feeds
rsup vsup vdd 10
rwell wsrc vnw 1k
ren ensrc en 1k
rtrim2 0 trim2 1k
rtrim1 vdd trim1 1k
rtrim0 vdd trim0 1k

* reference current, sourced into the pin
iref 0 iref {iref}
rirefpar iref 0 100G
cirefpar iref 0 100f

* device under test
xdut vdd 0 vnw iref en trim2 trim1 trim0 flag_hi flag_nom flag_lo lkm_top
cloadhi flag_hi 0 10f
cloadnom flag_nom 0 10f
cloadlo flag_lo 0 10f
.probe i(xdut:1)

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
