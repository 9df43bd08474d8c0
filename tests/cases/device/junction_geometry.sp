* nfet_01v8 at tt, off with 1.80 V on its drain: the drain junction's current with and without drawn geometry
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.option gmin=1e-18

* W 0.42 um, no junction geometry, as every device of the kit's plain netlist
vdrain_narrow drain_narrow 0 1.8
vgate_narrow gate_narrow 0 0
vsource_narrow source_narrow 0 0
vbulk_narrow bulk_narrow 0 0
xnarrow drain_narrow gate_narrow source_narrow bulk_narrow sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* W 2 um, no junction geometry
vdrain_wide drain_wide 0 1.8
vgate_wide gate_wide 0 0
vsource_wide source_wide 0 0
vbulk_wide bulk_wide 0 0
xwide drain_wide gate_wide source_wide bulk_wide sky130_fd_pr__nfet_01v8 w=2 l=0.15

* W 0.42 um with drawn junctions, each a 0.42 um by 0.29 um diffusion: 0.1218 um^2 and 1.42 um.
* The models' `.option scale=1.0u` scales areas by its square, so ad = 0.1218 is 0.1218 um^2
* (`show` prints ad = 1.218e-13 m^2) and pd = 1.42 is 1.42 um (1.42e-06 m), as Magic writes them.
vdrain_drawn drain_drawn 0 1.8
vgate_drawn gate_drawn 0 0
vsource_drawn source_drawn 0 0
vbulk_drawn bulk_drawn 0 0
xdrawn drain_drawn gate_drawn source_drawn bulk_drawn sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
foreach temperature -40 25 125
  set temp = $temperature
  op
  let narrow = @m.xnarrow.msky130_fd_pr__nfet_01v8[ibd]
  let wide = @m.xwide.msky130_fd_pr__nfet_01v8[ibd]
  let drawn = @m.xdrawn.msky130_fd_pr__nfet_01v8[ibd]
  echo "@@ibd $temperature $&narrow $&wide $&drawn"
  destroy all
end
quit 0
.endc
.end
