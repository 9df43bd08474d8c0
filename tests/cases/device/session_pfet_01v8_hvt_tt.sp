* Idle-Nadir device session: pfet_01v8_hvt (pmos), tt, W 1 um, L 0.15 um, gmin 1e-18
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.option gmin=1e-18

* every terminal on its own source, so that no node is solved
VDRAIN nd 0 0
VGATE ng 0 0
VSOURCE ns 0 0
VBULK nb 0 0
XDEVICE nd ng ns nb sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

.control
set num_threads=1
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
    op
    let solved = 0
    let solved = length(i(VSOURCE))
    if solved > 0
      echo "@@off $&point $&temperature $&supply $&i(VDRAIN) $&i(VGATE) $&i(VSOURCE) $&i(VBULK) $&@m.xdevice.msky130_fd_pr__pfet_01v8_hvt[id] $&@m.xdevice.msky130_fd_pr__pfet_01v8_hvt[igidl] $&@m.xdevice.msky130_fd_pr__pfet_01v8_hvt[igisl] $&@m.xdevice.msky130_fd_pr__pfet_01v8_hvt[ibd] $&@m.xdevice.msky130_fd_pr__pfet_01v8_hvt[ibs] $&@m.xdevice.msky130_fd_pr__pfet_01v8_hvt[isub]"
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
