* Idle-Nadir device session: {{flavour}} ({{polarity}}), {{process}}, W {{width}} um, L {{length}} um, gmin {{gmin}}
.lib "{{models}}" {{process}}
.option gmin={{gmin}}

* every terminal on its own source, so that no node is solved
VDRAIN nd 0 0
VGATE ng 0 0
VSOURCE ns 0 0
VBULK nb 0 0
XDEVICE nd ng ns nb sky130_fd_pr__{{flavour}} w={{width}} l={{length}}

* Unit instances on four sources of their own, biased as XDEVICE at every off point: one for each size that
* the cells draw, with no junction geometry, then two drawn junctions for the area and sidewall solve and a
* third for the check.
VUNIT_DRAIN unit_drain 0 0
VUNIT_GATE unit_gate 0 0
VUNIT_SOURCE unit_source 0 0
VUNIT_BULK unit_bulk 0 0
{{unit_instances}}

.control
set num_threads=1
* echo keeps six digits, and `print line` prints nine or ten on one line with these
set numdgt=9
set width=100000
setplot const

* Each list ends with one spare entry: compose of a single value gives a scalar, which cannot be indexed.
compose grid_temp values {{temperatures}}
compose grid_vdd values {{voltages}}
compose sweep_drive values {{drives}}
let temperature_count = {{temperature_count}}
let voltage_count = {{voltage_count}}
let drive_count = {{drive_count}}
let sweep_drain = {{sweep_drain}}

* Off rows also print the BSIM4 instance quantities of {{instance}}, the device inside the kit's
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
{{off_alters}}
    op
    let solved = 0
    let solved = length(i(VSOURCE))
    if solved > 0
      echo "@@off $&point $&temperature $&supply $&i(VDRAIN) $&i(VGATE) $&i(VSOURCE) $&i(VBULK) $&@{{instance}}[id] $&@{{instance}}[igidl] $&@{{instance}}[igisl] $&@{{instance}}[ibd] $&@{{instance}}[ibs] $&@{{instance}}[isub]"
      * unit row: id igidl igisl ibd ibs isub of each unit instance
      let units = vector({{unit_count}})
{{unit_lets}}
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
{{sweep_alters}}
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
