* leaf_nfet unit at Vds = 0.3 V: current density, gm/Id, Vdsat and gds/gm against Vgs
Vd d 0 0.3
Vg g 0 0.8
Xunit d g 0 0 leaf_nfet

.control
set num_threads=1
alter vg dc = 0.80
op
let id_ua_um_0p80 = @m.xunit.x0.msky130_fd_pr__nfet_01v8[id] / 2 * 1e6
let gm_id_0p80 = @m.xunit.x0.msky130_fd_pr__nfet_01v8[gm] / @m.xunit.x0.msky130_fd_pr__nfet_01v8[id]
let vdsat_0p80 = @m.xunit.x0.msky130_fd_pr__nfet_01v8[vdsat]
let gds_gm_0p80 = @m.xunit.x0.msky130_fd_pr__nfet_01v8[gds] / @m.xunit.x0.msky130_fd_pr__nfet_01v8[gm]
print id_ua_um_0p80 gm_id_0p80 vdsat_0p80 gds_gm_0p80
alter vg dc = 0.85
op
let id_ua_um_0p85 = @m.xunit.x0.msky130_fd_pr__nfet_01v8[id] / 2 * 1e6
let gm_id_0p85 = @m.xunit.x0.msky130_fd_pr__nfet_01v8[gm] / @m.xunit.x0.msky130_fd_pr__nfet_01v8[id]
let vdsat_0p85 = @m.xunit.x0.msky130_fd_pr__nfet_01v8[vdsat]
let gds_gm_0p85 = @m.xunit.x0.msky130_fd_pr__nfet_01v8[gds] / @m.xunit.x0.msky130_fd_pr__nfet_01v8[gm]
print id_ua_um_0p85 gm_id_0p85 vdsat_0p85 gds_gm_0p85
alter vg dc = 0.90
op
let id_ua_um_0p90 = @m.xunit.x0.msky130_fd_pr__nfet_01v8[id] / 2 * 1e6
let gm_id_0p90 = @m.xunit.x0.msky130_fd_pr__nfet_01v8[gm] / @m.xunit.x0.msky130_fd_pr__nfet_01v8[id]
let vdsat_0p90 = @m.xunit.x0.msky130_fd_pr__nfet_01v8[vdsat]
let gds_gm_0p90 = @m.xunit.x0.msky130_fd_pr__nfet_01v8[gds] / @m.xunit.x0.msky130_fd_pr__nfet_01v8[gm]
print id_ua_um_0p90 gm_id_0p90 vdsat_0p90 gds_gm_0p90
alter vg dc = 0.95
op
let id_ua_um_0p95 = @m.xunit.x0.msky130_fd_pr__nfet_01v8[id] / 2 * 1e6
let gm_id_0p95 = @m.xunit.x0.msky130_fd_pr__nfet_01v8[gm] / @m.xunit.x0.msky130_fd_pr__nfet_01v8[id]
let vdsat_0p95 = @m.xunit.x0.msky130_fd_pr__nfet_01v8[vdsat]
let gds_gm_0p95 = @m.xunit.x0.msky130_fd_pr__nfet_01v8[gds] / @m.xunit.x0.msky130_fd_pr__nfet_01v8[gm]
print id_ua_um_0p95 gm_id_0p95 vdsat_0p95 gds_gm_0p95
.endc
.end
