* Idle-Nadir leakage session: sky130_fd_sc_hd__ebufn_8, plain netlist, tt, gmin 1e-18
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.option gmin=1e-18 itl1=500

* supplies, set per point
VVPWR vpwr 0 0
VVPB vpb 0 0
VVGND vgnd 0 0
VVNB vnb 0 0

* inputs, set per state
VA a 0 0
VTE_B te_b 0 0

* holding source of Z, switched per point
VHOLD hold_node 0 0
RHOLD hold_node z 1e30


Xdut a te_b vgnd vnb vpb vpwr z sky130_fd_sc_hd__ebufn_8

.control
set num_threads=1
* print gives nine digits and one line a vector, for the breakdown rows
set numdgt=9
set width=100000
* End an op at a failed dynamic gmin stepping, which fails its point anyway, so that it leaves no vectors and the
* script can retry it. dyngmin drops the true gmin stepping, and optran drops source stepping and the transient
* fallback.
set dyngmin
optran 1 1 0 0 10u 0
setplot const

* Each list ends with one spare entry: compose of a single value gives a scalar, which cannot be indexed.
compose attempt_gmin values (1e-18) (1e-17) (1e-16) (1e-15) (1e-15)
compose run_temp values (125) (-40) (125) (125) (125) (-40) (-40) (-40) (-40)
compose run_vdd values (1.6) (1.95) (1.6) (1.6) (1.6) (1.95) (1.95) (1.95) (1.95)
compose run_first values (0) (0) (2) (2) (2) (2) (2) (2) (2)
compose run_last values (3) (3) (3) (3) (3) (3) (3) (3) (3)
compose run_parts values (0) (0) (0) (0) (0) (0) (0) (0) (0)
compose run_mode values (0) (0) (1) (1) (2) (1) (1) (2) (2)
compose run_hold values (0) (0) (0) (1.6) (0) (0) (1.95) (0) (0)
compose run_source values (-1) (-1) (-1) (-1) (2) (-1) (-1) (6) (6)
let floating_level = vector(20) * 0
let attempts = 4
let runs = 8
let point_limit = 20

* Name no vector after a node. After an op, the op's plot answers first, and its node vectors would stand in
* for the vectors of the same name below.
let point = 0
let run = 0
let dirty = 0
while run < runs
  let temperature = run_temp[run]
  let supply = run_vdd[run]
  set temp = $&temperature
  alter VVPWR dc = $&supply
  alter VVPB dc = $&supply
  let state = run_first[run]
  while state <= run_last[run]
    if point >= point_limit
      echo "@@limit $&point"
      quit 1
    end
    let input_level = floor(state / 1) % 2 * supply
    alter VA dc = $&input_level
    let input_level = floor(state / 2) % 2 * supply
    alter VTE_B dc = $&input_level
    let hold_mode = run_mode[run]
    if hold_mode = 0
      alter RHOLD = 1e30
    else
      alter RHOLD = 10
      if hold_mode = 1
        let hold_level = run_hold[run]
      else
        let hold_level = floating_level[run_source[run] + state - run_first[run]]
      end
      alter VHOLD dc = hold_level
    end
    echo "@@start $&point"
    let attempt = 0
    while attempt < attempts
      if attempt > 0
        echo "@@retry $&point $&attempt"
      end

      * A failed op leaves the solver in a state that shifts the next solutions in their fifth digit. Rebuild
      * the circuit after one, which drops every alter, the temperature and the optran settings, and set them again.
      if dirty > 0
        reset
        optran 1 1 0 0 10u 0
        setplot const
        let dirty = 0
        set temp = $&temperature
        alter VVPWR dc = $&supply
        alter VVPB dc = $&supply
        let input_level = floor(state / 1) % 2 * supply
        alter VA dc = $&input_level
        let input_level = floor(state / 2) % 2 * supply
        alter VTE_B dc = $&input_level
        let hold_mode = run_mode[run]
        if hold_mode = 0
          alter RHOLD = 1e30
        else
          alter RHOLD = 10
          if hold_mode = 1
            let hold_level = run_hold[run]
          else
            let hold_level = floating_level[run_source[run] + state - run_first[run]]
          end
          alter VHOLD dc = hold_level
        end
      end

      let step_gmin = attempt_gmin[attempt]
      option gmin = $&step_gmin
      op
      let solved = 0
      let solved = length(i(VVPWR))
      if solved > 0
        let level_mv0 = floor(v(z) * 1000)
        let level_rest0 = v(z) * 1000 - level_mv0
        echo "@@row $&point $&state $&temperature $&supply $&i(VVPWR) $&i(VVPB) $&i(VVGND) $&i(VVNB) $&i(VHOLD) $&i(VA) $&i(VTE_B) $&level_mv0 $&level_rest0"
        if hold_mode = 0
          let floating_level[point] = v(z)
        end

        let step_gmin = attempt_gmin[attempt] * 10
        option gmin = $&step_gmin
        op
        let solved = 0
        let solved = length(i(VVPWR))
        if solved > 0
          echo "@@check $&point $&i(VVPWR) $&i(VVPB) $&i(VVGND) $&i(VVNB) $&i(VHOLD)"
          * A breakdown point runs once more for its instance quantities at a tight reltol, since they are those
          * of the last Newton iterate. Extracted cells at -40 C find no operating point there, and then the
          * quantities printed after the point's own op stand.

          break
        end
      end
      destroy all
      setplot const
      let dirty = 1
      let attempt = attempt + 1
    end
    echo "@@end $&point"
    destroy all
    setplot const
    let point = point + 1
    let state = state + 1
  end
  let run = run + 1
end
echo "@@done $&point"

* Leave here, or ngspice exits 1 when every op of the session failed, as if no analysis ran.
quit 0
.endc
.end
