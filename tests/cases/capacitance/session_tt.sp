* Idle-Nadir capacitance session: sky130_fd_sc_hd__a2111oi_1, plain netlist, tt, ramp 2e-09 s, step 2e-11 s
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
* Gear integration, since the trapezoidal rule rings on a source current once a ramp stops.
* Tie every node to ground through 1e15 ohm. A node that only off devices reach has no other DC path at -40 C,
* and its level would then depend on gmin and on where Newton started.
.option gmin=1e-18 itl1=500 method=gear noinit rshunt=1e15

* supplies, set per corner
VVPWR vpwr 0 0
VVPB vpb 0 0
VVGND vgnd 0 0
VVNB vnb 0 0

* pin sources, one pulse each, set per measurement
VA1 a1 0 pulse(0 0 0 1n 1n 1n 1)
VA2 a2 0 pulse(0 0 0 1n 1n 1n 1)
VB1 b1 0 pulse(0 0 0 1n 1n 1n 1)
VC1 c1 0 pulse(0 0 0 1n 1n 1n 1)
VD1 d1 0 pulse(0 0 0 1n 1n 1n 1)

Xdut a1 a2 b1 c1 d1 vgnd vnb vpb vpwr y sky130_fd_sc_hd__a2111oi_1

.control
set num_threads=1
setplot const

* Each list ends with one spare entry: compose of a single value gives a scalar, which cannot be indexed.
compose run_temp values (125) (-40) (-40)
compose run_vdd values (1.6) (1.95) (1.95)
compose measure_pin values (0) (0) (1) (1)
compose measure_side values (0) (2) (0) (0)
let runs = 2
let measures = 3
let point_limit = 6

* ramp timing
let lead = 2e-10
let ramp = 2e-09
let settle = 2e-09
let step = 2e-11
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
    * Xdut, the input pins
    let bench_state = s
    let level = floor(bench_state / 1) % 2 * vdd
    if pin = 0
      alter @VA1[pulse] = [ $&vdd $&vdd $&lead $&ramp $&ramp $&settle $&period ]
      set pin_source = VA1
    else
      alter @VA1[pulse] = [ $&level $&level $&lead $&ramp $&ramp $&settle $&period ]
    end
    let level = floor(bench_state / 2) % 2 * vdd
    alter @VA2[pulse] = [ $&level $&level $&lead $&ramp $&ramp $&settle $&period ]
    let level = floor(bench_state / 4) % 2 * vdd
    if pin = 1
      alter @VB1[pulse] = [ $&vdd $&vdd $&lead $&ramp $&ramp $&settle $&period ]
      set pin_source = VB1
    else
      alter @VB1[pulse] = [ $&level $&level $&lead $&ramp $&ramp $&settle $&period ]
    end
    let level = floor(bench_state / 8) % 2 * vdd
    alter @VC1[pulse] = [ $&level $&level $&lead $&ramp $&ramp $&settle $&period ]
    let level = floor(bench_state / 16) % 2 * vdd
    alter @VD1[pulse] = [ $&level $&level $&lead $&ramp $&ramp $&settle $&period ]
    echo "@@start $&point"

    * DC current of the pin held at the supply
    op
    let leakage = i($pin_source)
    set leakage_high = "$&leakage"
    destroy all
    setplot const

    * ramp up, settle, ramp down, settle
    if pin = 0
      alter @VA1[pulse] = [ 0 $&vdd $&lead $&ramp $&ramp $&settle $&period ]
    end
    if pin = 1
      alter @VB1[pulse] = [ 0 $&vdd $&lead $&ramp $&ramp $&settle $&period ]
    end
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
