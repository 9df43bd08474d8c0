* Idle-Nadir playback: {{cell}}, {{netlist}} netlist, {{process}} at {{corners}}, gmin from {{gmin}}
.lib "{{models}}" {{process}}
.include "{{netlist_file}}"
.option gmin={{gmin}} itl1=500

* supplies, set per case
VVPWR vpwr 0 0
VVPB vpb 0 0
VVGND vgnd 0 0
VVNB vnb 0 0

* inputs, set per case
{{input_sources}}
{{hold_source}}
{{instance}}

.control
set num_threads=1
* End an op at a failed dynamic gmin stepping, which fails its case anyway, so that it leaves no vectors and
* is solved again below. dyngmin drops the true gmin stepping, and optran drops source stepping and the
* transient fallback, as in the leakage session.
set dyngmin
optran 1 1 0 0 10u 0
setplot const

* Each list ends with one spare entry: compose of a single value gives a scalar, which cannot be indexed.
compose run_temp values {{run_temp}}
compose run_vdd values {{run_vdd}}
compose run_last values {{run_last}}
compose case_state values {{case_state}}
compose case_held values {{case_held}}
compose case_hold values {{case_hold}}
compose ladder values {{ladder}}
let runs = {{run_count}}
let steps = {{step_count}}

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
{{input_alters}}
{{hold_alters}}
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
      let power = -(supply * (i(VVPWR) + i(VVPB)){{hold_power}})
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
