* Idle-Nadir playback: sky130_fd_sc_hd__a2111oi_1, extracted netlist, tt at tt_125C_1v60, tt_n40C_1v95, gmin from 1e-18
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../../../extracted/sky130_fd_sc_hd__a2111oi_1.spice"
.option gmin=1e-18 itl1=500

* supplies, set per case
VVPWR vpwr 0 0
VVPB vpb 0 0
VVGND vgnd 0 0
VVNB vnb 0 0

* inputs, set per case
VA1 a1 0 0
VA2 a2 0 0
VB1 b1 0 0
VC1 c1 0 0
VD1 d1 0 0


Xplay vnb vpwr vgnd vpb d1 c1 b1 a1 y a2 sky130_fd_sc_hd__a2111oi_1

.control
set num_threads=1
* End an op at a failed dynamic gmin stepping, which fails its case anyway, so that it leaves no vectors and
* is solved again below. dyngmin drops the true gmin stepping, and optran drops source stepping and the
* transient fallback, as in the leakage session.
set dyngmin
optran 1 1 0 0 10u 0
setplot const

* Each list ends with one spare entry: compose of a single value gives a scalar, which cannot be indexed.
compose run_temp values (125) (-40) (-40)
compose run_vdd values (1.6) (1.95) (1.95)
compose run_last values (31) (63) (63)
compose case_state values (0) (1) (2) (3) (4) (5) (6) (7) (8) (9) (10) (11) (12) (13) (14) (15) (16) (17) (18) (19) (20) (21) (22) (23) (24) (25) (26) (27) (28) (29) (30) (31) (0) (1) (2) (3) (4) (5) (6) (7) (8) (9) (10) (11) (12) (13) (14) (15) (16) (17) (18) (19) (20) (21) (22) (23) (24) (25) (26) (27) (28) (29) (30) (31) (31)
compose case_held values (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0)
compose case_hold values (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0)
compose ladder values (1e-18) (1e-17) (1e-16) (1e-15) (1e-15)
let runs = 2
let steps = 4

* Name no vector after a node. After an op, the op's plot answers first, and its node vectors would
* stand in for the vectors of the same name below.
let number = 0
let run = 0
while run < runs
  let temperature = run_temp[run]
  let supply = run_vdd[run]
  while number <= run_last[run]
    let state = case_state[number]
    let held = case_held[number]
    let hold_level = case_hold[number]
    echo "@@start $&number"

    * Solve a failed op again at the next gmin after reset, which rebuilds the circuit from the parsed
    * deck. We found that without it the retried value differs from a fresh deck's in the fifth digit.
    let step = 0
    let solved = 0
    while step < steps
      let step_gmin = ladder[step]
      if step > 0
        echo "@@retry $&number $&step_gmin"
        reset
        optran 1 1 0 0 10u 0
      end
      set temp = $&temperature
      setplot const
      alter VVPWR dc = $&supply
      alter VVPB dc = $&supply
      let level = floor(state / 1) % 2 * supply
      alter VA1 dc = $&level
      let level = floor(state / 2) % 2 * supply
      alter VA2 dc = $&level
      let level = floor(state / 4) % 2 * supply
      alter VB1 dc = $&level
      let level = floor(state / 8) % 2 * supply
      alter VC1 dc = $&level
      let level = floor(state / 16) % 2 * supply
      alter VD1 dc = $&level

      option gmin = $&step_gmin
      op
      * the second let fails, and leaves 0, where the op found no operating point
      let solved = 0
      let solved = length(i(VVPWR))
      if solved > 0
        break
      end
      destroy all
      setplot const
      let step = step + 1
    end

    if solved > 0
      let power = -(supply * (i(VVPWR) + i(VVPB)))
      echo "@@row $&number $&temperature $&supply $&state $&held $&hold_level $&step_gmin $&power"
    else
      reset
      optran 1 1 0 0 10u 0
    end
    echo "@@end $&number"
    destroy all
    setplot const
    let number = number + 1
  end
  let run = run + 1
end
echo "@@done $&number"

* Leave with 0 even when every op failed, so that the parser fails those cases by name.
quit 0
.endc
.end
