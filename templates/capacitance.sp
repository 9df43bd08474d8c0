* Idle-Nadir capacitance session: {{cell}}, {{netlist}} netlist, {{process}}, ramp {{ramp}} s, step {{step}} s
.lib "{{models}}" {{process}}
.include "{{netlist_file}}"
* Gear integration, since the trapezoidal rule rings on a source current once a ramp stops.
* Tie every node to ground through 1e15 ohm. A node that only off devices reach has no other DC path at -40 C,
* and its level would then depend on gmin and on where Newton started.
.option gmin={{gmin}} itl1=500 method=gear noinit rshunt=1e15

* supplies, set per corner
VVPWR vpwr 0 0
VVPB vpb 0 0
VVGND vgnd 0 0
VVNB vnb 0 0

* pin sources, one pulse each, set per measurement
{{pin_sources}}

{{instances}}

.control
set num_threads=1
setplot const

* Each list ends with one spare entry: compose of a single value gives a scalar, which cannot be indexed.
compose run_temp values {{run_temp}}
compose run_vdd values {{run_vdd}}
compose measure_pin values {{measure_pin}}
compose measure_side values {{measure_side}}
let runs = {{run_count}}
let measures = {{measure_count}}
let point_limit = {{point_count}}

* ramp timing
let lead = {{lead}}
let ramp = {{ramp}}
let settle = {{settle}}
let step = {{step}}
let rise_end = lead + ramp + settle
let fall_end = rise_end + ramp + settle
let high_probe = rise_end - step
let low_probe = fall_end - step
let period = 2 * fall_end

let point = 0
let run = 0
while run < runs
  let t = run_temp[run]
  let vdd = run_vdd[run]
  set temp = $&t
  alter VVPWR dc = $&vdd
  alter VVPB dc = $&vdd
  let m = 0
  while m < measures
    if point >= point_limit
      echo "@@limit $&point"
      quit 1
    end
    let pin = measure_pin[m]
    let s = measure_side[m]
    unset pin_source
    unset leakage_high
{{side_alters}}
    echo "@@start $&point"

    * DC current of the pin held at the supply
    op
    let leakage = i($pin_source)
    set leakage_high = "$&leakage"
    destroy all
    setplot const

    * ramp up, settle, ramp down, settle
{{ramp_alters}}
    tran $&step $&fall_end 0 $&step
    meas tran q_rise integ i($pin_source) from=$&lead to=$&rise_end
    meas tran q_fall integ i($pin_source) from=$&rise_end to=$&fall_end
    meas tran i_high find i($pin_source) at=$&high_probe
    meas tran i_low find i($pin_source) at=$&low_probe
    meas tran leakage_low find i($pin_source) at=0
    echo "@@row $&point $&pin $&s $&t $&vdd $&q_rise $&q_fall $&i_high $&i_low $&leakage_low $leakage_high"
    echo "@@end $&point"
    destroy all
    setplot const
    let point = point + 1
    let m = m + 1
  end
  let run = run + 1
end
echo "@@done $&point"

* Leave with 0 even when analyses failed, so that the parser fails them by name.
quit 0
.endc
.end
