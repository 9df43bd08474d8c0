* Idle-Nadir device session: pfet_01v8_hvt (pmos), tt, W 1 um, L 0.15 um, gmin 1e-18
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.option gmin=1e-18

* every terminal on its own source, so that no node is solved
VDRAIN nd 0 0
VGATE ng 0 0
VSOURCE ns 0 0
VBULK nb 0 0
XDEVICE nd ng ns nb sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

* Unit instances on four sources of their own, biased as XDEVICE at every off point: one for each size that
* the cells draw, with no junction geometry, then two drawn junctions for the area and sidewall solve and a
* third for the check.
VUNIT_DRAIN unit_drain 0 0
VUNIT_GATE unit_gate 0 0
VUNIT_SOURCE unit_source 0 0
VUNIT_BULK unit_bulk 0 0
XDRAWN1 unit_drain unit_gate unit_source unit_bulk sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XDRAWN2 unit_drain unit_gate unit_source unit_bulk sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XDRAWN3 unit_drain unit_gate unit_source unit_bulk sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XDRAWN4 unit_drain unit_gate unit_source unit_bulk sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XDRAWN5 unit_drain unit_gate unit_source unit_bulk sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XDRAWN6 unit_drain unit_gate unit_source unit_bulk sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XJUNCTION1 unit_drain unit_gate unit_source unit_bulk sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XJUNCTION2 unit_drain unit_gate unit_source unit_bulk sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=1 as=1 pd=4 ps=4
XJUNCTION3 unit_drain unit_gate unit_source unit_bulk sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
* echo keeps six digits, and `print line` prints nine or ten on one line with these
set numdgt=9
set width=100000
setplot const

* Each list ends with one spare entry: compose of a single value gives a scalar, which cannot be indexed.
compose grid_temp values (25) (50) (50)
compose grid_vdd values (1.6) (1.8) (1.8)
compose sweep_drive values (0) (0.3) (0.6) (0.6)
let temperature_count = 2
let voltage_count = 2
let drive_count = 3
let sweep_drain = 1.8

* Off rows also print the BSIM4 instance quantities of m.xdevice.msky130_fd_pr__pfet_01v8_hvt, the device inside the kit's
* subcircuit as ngspice's `show` names it.
* Name no vector after a node. After an op, the op's plot answers first, and its node vectors would stand in
* for the vectors of the same name below.
let point = 0
let t = 0
while t < temperature_count
  let temperature = grid_temp[t]
  set temp = $&temperature

  * off device over the supplies
  let k = 0
  while k < voltage_count
    let supply = grid_vdd[k]
    let level = 0
    let gate_level = supply - level
    alter VDRAIN dc = 0
    alter VGATE dc = gate_level
    alter VSOURCE dc = supply
    alter VBULK dc = supply
    alter VUNIT_DRAIN dc = 0
    alter VUNIT_GATE dc = gate_level
    alter VUNIT_SOURCE dc = supply
    alter VUNIT_BULK dc = supply
    op
    let solved = 0
    let solved = length(i(VSOURCE))
    if solved > 0
      echo "@@off $&point $&temperature $&supply $&i(VDRAIN) $&i(VGATE) $&i(VSOURCE) $&i(VBULK) $&@m.xdevice.msky130_fd_pr__pfet_01v8_hvt[id] $&@m.xdevice.msky130_fd_pr__pfet_01v8_hvt[igidl] $&@m.xdevice.msky130_fd_pr__pfet_01v8_hvt[igisl] $&@m.xdevice.msky130_fd_pr__pfet_01v8_hvt[ibd] $&@m.xdevice.msky130_fd_pr__pfet_01v8_hvt[ibs] $&@m.xdevice.msky130_fd_pr__pfet_01v8_hvt[isub]"
      * unit row: id igidl igisl ibd ibs isub of each unit instance
      let units = vector(54)
      let units[0] = @m.xdrawn1.msky130_fd_pr__pfet_01v8_hvt[id]
      let units[1] = @m.xdrawn1.msky130_fd_pr__pfet_01v8_hvt[igidl]
      let units[2] = @m.xdrawn1.msky130_fd_pr__pfet_01v8_hvt[igisl]
      let units[3] = @m.xdrawn1.msky130_fd_pr__pfet_01v8_hvt[ibd]
      let units[4] = @m.xdrawn1.msky130_fd_pr__pfet_01v8_hvt[ibs]
      let units[5] = @m.xdrawn1.msky130_fd_pr__pfet_01v8_hvt[isub]
      let units[6] = @m.xdrawn2.msky130_fd_pr__pfet_01v8_hvt[id]
      let units[7] = @m.xdrawn2.msky130_fd_pr__pfet_01v8_hvt[igidl]
      let units[8] = @m.xdrawn2.msky130_fd_pr__pfet_01v8_hvt[igisl]
      let units[9] = @m.xdrawn2.msky130_fd_pr__pfet_01v8_hvt[ibd]
      let units[10] = @m.xdrawn2.msky130_fd_pr__pfet_01v8_hvt[ibs]
      let units[11] = @m.xdrawn2.msky130_fd_pr__pfet_01v8_hvt[isub]
      let units[12] = @m.xdrawn3.msky130_fd_pr__pfet_01v8_hvt[id]
      let units[13] = @m.xdrawn3.msky130_fd_pr__pfet_01v8_hvt[igidl]
      let units[14] = @m.xdrawn3.msky130_fd_pr__pfet_01v8_hvt[igisl]
      let units[15] = @m.xdrawn3.msky130_fd_pr__pfet_01v8_hvt[ibd]
      let units[16] = @m.xdrawn3.msky130_fd_pr__pfet_01v8_hvt[ibs]
      let units[17] = @m.xdrawn3.msky130_fd_pr__pfet_01v8_hvt[isub]
      let units[18] = @m.xdrawn4.msky130_fd_pr__pfet_01v8_hvt[id]
      let units[19] = @m.xdrawn4.msky130_fd_pr__pfet_01v8_hvt[igidl]
      let units[20] = @m.xdrawn4.msky130_fd_pr__pfet_01v8_hvt[igisl]
      let units[21] = @m.xdrawn4.msky130_fd_pr__pfet_01v8_hvt[ibd]
      let units[22] = @m.xdrawn4.msky130_fd_pr__pfet_01v8_hvt[ibs]
      let units[23] = @m.xdrawn4.msky130_fd_pr__pfet_01v8_hvt[isub]
      let units[24] = @m.xdrawn5.msky130_fd_pr__pfet_01v8_hvt[id]
      let units[25] = @m.xdrawn5.msky130_fd_pr__pfet_01v8_hvt[igidl]
      let units[26] = @m.xdrawn5.msky130_fd_pr__pfet_01v8_hvt[igisl]
      let units[27] = @m.xdrawn5.msky130_fd_pr__pfet_01v8_hvt[ibd]
      let units[28] = @m.xdrawn5.msky130_fd_pr__pfet_01v8_hvt[ibs]
      let units[29] = @m.xdrawn5.msky130_fd_pr__pfet_01v8_hvt[isub]
      let units[30] = @m.xdrawn6.msky130_fd_pr__pfet_01v8_hvt[id]
      let units[31] = @m.xdrawn6.msky130_fd_pr__pfet_01v8_hvt[igidl]
      let units[32] = @m.xdrawn6.msky130_fd_pr__pfet_01v8_hvt[igisl]
      let units[33] = @m.xdrawn6.msky130_fd_pr__pfet_01v8_hvt[ibd]
      let units[34] = @m.xdrawn6.msky130_fd_pr__pfet_01v8_hvt[ibs]
      let units[35] = @m.xdrawn6.msky130_fd_pr__pfet_01v8_hvt[isub]
      let units[36] = @m.xjunction1.msky130_fd_pr__pfet_01v8_hvt[id]
      let units[37] = @m.xjunction1.msky130_fd_pr__pfet_01v8_hvt[igidl]
      let units[38] = @m.xjunction1.msky130_fd_pr__pfet_01v8_hvt[igisl]
      let units[39] = @m.xjunction1.msky130_fd_pr__pfet_01v8_hvt[ibd]
      let units[40] = @m.xjunction1.msky130_fd_pr__pfet_01v8_hvt[ibs]
      let units[41] = @m.xjunction1.msky130_fd_pr__pfet_01v8_hvt[isub]
      let units[42] = @m.xjunction2.msky130_fd_pr__pfet_01v8_hvt[id]
      let units[43] = @m.xjunction2.msky130_fd_pr__pfet_01v8_hvt[igidl]
      let units[44] = @m.xjunction2.msky130_fd_pr__pfet_01v8_hvt[igisl]
      let units[45] = @m.xjunction2.msky130_fd_pr__pfet_01v8_hvt[ibd]
      let units[46] = @m.xjunction2.msky130_fd_pr__pfet_01v8_hvt[ibs]
      let units[47] = @m.xjunction2.msky130_fd_pr__pfet_01v8_hvt[isub]
      let units[48] = @m.xjunction3.msky130_fd_pr__pfet_01v8_hvt[id]
      let units[49] = @m.xjunction3.msky130_fd_pr__pfet_01v8_hvt[igidl]
      let units[50] = @m.xjunction3.msky130_fd_pr__pfet_01v8_hvt[igisl]
      let units[51] = @m.xjunction3.msky130_fd_pr__pfet_01v8_hvt[ibd]
      let units[52] = @m.xjunction3.msky130_fd_pr__pfet_01v8_hvt[ibs]
      let units[53] = @m.xjunction3.msky130_fd_pr__pfet_01v8_hvt[isub]
      print line units
    else
      echo "@@unsolved $&point"
    end
    destroy all
    setplot const
    let point = point + 1
    let k = k + 1
  end

  * gate sweep at the sweep's drain voltage
  let supply = sweep_drain
  let k = 0
  while k < drive_count
    let drive = sweep_drive[k]
    let level = drive
    let gate_level = supply - level
    alter VDRAIN dc = 0
    alter VGATE dc = gate_level
    alter VSOURCE dc = supply
    alter VBULK dc = supply
    op
    let solved = 0
    let solved = length(i(VSOURCE))
    if solved > 0
      echo "@@sweep $&point $&temperature $&supply $&drive $&i(VDRAIN) $&i(VGATE) $&i(VSOURCE) $&i(VBULK)"
    else
      echo "@@unsolved $&point"
    end
    destroy all
    setplot const
    let point = point + 1
    let k = k + 1
  end
  let t = t + 1
end
echo "@@done $&point"

* Leave here, or ngspice exits 1 when every op failed, as if no analysis ran.
quit 0
.endc
.end
