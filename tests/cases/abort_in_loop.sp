* transient aborted inside a control loop
* -----------------------------------------------------------------------------
* tests/cases/abort_in_loop.sp : four transients, the second and third abort
* -----------------------------------------------------------------------------

* RC stage, timed from 0.9 V to 0.9 V
vin in 0 pwl(0 0 100p 0 110p 1.8 1n 1.8)
r1 in out 1k
c1 out 0 10f

* Trap node with no solution once time passes v(stop), so ngspice 45 stops
* the transient with "Timestep too small" there and the loop goes on
vstop stop 0 1
r2 trap 0 1k
btrap trap 0 v = time > v(stop) ? (v(trap) < 0.5 ? 1 : 0) : 0

.control
set num_threads=1

* Stop times by point
let stops = vector(4)
let stops[0] = 1
let stops[1] = 999.5e-12
let stops[2] = 50e-12
let stops[3] = 1

* Points, judged as the delay template judges them
let k = 0
while k < 4
  let stop = stops[k]
  alter vstop dc = $&stop
  tran 1p 1n 0 1p
  let m_tl = -1
  let m_tl = time[length(time) - 1]
  let m_delay = -1
  meas tran m_delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
  let r_delay = m_delay * 1e12
  if m_tl < 999e-12
    echo "VF abort $&k transient stopped early"
  else
    echo "VR abort $&k delay=$&r_delay"
  end
  destroy all
  let k = k + 1
end
quit
.endc
.end
