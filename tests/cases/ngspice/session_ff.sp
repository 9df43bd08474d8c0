* Idle-Nadir leakage session: sky130_fd_sc_hd__a2111oi_1, plain netlist, ff, gmin 1e-18
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ff
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.option gmin=1e-18 itl1=500

* supplies, set per point
VVPWR vpwr 0 0
VVPB vpb 0 0
VVGND vgnd 0 0
VVNB vnb 0 0

* inputs, set per state
VA1 a1 0 0
VA2 a2 0 0
VB1 b1 0 0
VC1 c1 0 0
VD1 d1 0 0



Xdut a1 a2 b1 c1 d1 vgnd vnb vpb vpwr y sky130_fd_sc_hd__a2111oi_1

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
compose run_temp values (125) (125)
compose run_vdd values (1.6) (1.6)
compose run_first values (0) (0)
compose run_last values (2) (2)
compose run_parts values (0) (0)
let attempts = 4
let runs = 1
let point_limit = 3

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
    alter VA1 dc = $&input_level
    let input_level = floor(state / 2) % 2 * supply
    alter VA2 dc = $&input_level
    let input_level = floor(state / 4) % 2 * supply
    alter VB1 dc = $&input_level
    let input_level = floor(state / 8) % 2 * supply
    alter VC1 dc = $&input_level
    let input_level = floor(state / 16) % 2 * supply
    alter VD1 dc = $&input_level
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
        alter VA1 dc = $&input_level
        let input_level = floor(state / 2) % 2 * supply
        alter VA2 dc = $&input_level
        let input_level = floor(state / 4) % 2 * supply
        alter VB1 dc = $&input_level
        let input_level = floor(state / 8) % 2 * supply
        alter VC1 dc = $&input_level
        let input_level = floor(state / 16) % 2 * supply
        alter VD1 dc = $&input_level
      end

      let step_gmin = attempt_gmin[attempt]
      option gmin = $&step_gmin
      op
      let solved = 0
      let solved = length(i(VVPWR))
      if solved > 0
        let level_mv0 = floor(v(y) * 1000)
        let level_rest0 = v(y) * 1000 - level_mv0
        echo "@@row $&point $&state $&temperature $&supply $&i(VVPWR) $&i(VVPB) $&i(VVGND) $&i(VVNB) $&i(VA1) $&i(VA2) $&i(VB1) $&i(VC1) $&i(VD1) $&level_mv0 $&level_rest0"


        let step_gmin = attempt_gmin[attempt] * 10
        option gmin = $&step_gmin
        op
        let solved = 0
        let solved = length(i(VVPWR))
        if solved > 0
          echo "@@check $&point $&i(VVPWR) $&i(VVPB) $&i(VVGND) $&i(VVNB)"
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
