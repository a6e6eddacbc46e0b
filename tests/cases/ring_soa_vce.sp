* soa: npn13G2 held above vce_max
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.option warn=1

vcollector collector 0 2.0
vbase      base      0 0.8
xq1 collector base 0 0 npn13G2 Nx=1

.control
set num_threads=1
op
tran 1n 3n
.endc
.end
