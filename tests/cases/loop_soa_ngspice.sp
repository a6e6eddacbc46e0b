* npn13G2 above vce_max
* ---------------------------------------------------------------------------
* loop_soa_ngspice.sp: deck of the captured log loop_soa_ngspice.log
* ---------------------------------------------------------------------------
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.temp 27
vc c 0 pwl(0 1.0 1n 2.5 2n 2.5)
vb b 0 0.85
xq1 c b 0 0 npn13G2 nx=1
xq2 c2 b 0 0 npn13G2 nx=1
vc2 c2 0 1.0
.option warn=1
.tran 0.1n 2n
.control
set num_threads=1
run
rusage time trantime
.endc
.end
