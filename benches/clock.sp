* Clock generator dead times, early copies, reset and power-down

.param period = {1 / fclk}
.param cwire = 50f
.csparam period = {period}
.csparam supply = {vdd}

Xclock CLK RST PD P1 P1B P1E P1EB P2 P2B P2E P2EB RSTI RSTIB PDB VDD VSS clock_generator

VVDD VDD 0 {vdd}
VVSS VSS 0 0

* KLU finds the operating point at -40 C, where the default solver fails on nodes that only
* off transistors reach
.option klu

* switch loads, one gate of a minimum transmission gate on every phase net
VMID MID 0 {vdd / 2}
XS1 MID MID P1 P1B VDD VSS tgate_hv_n0p3x0p45_p0p3x0p45
XS1E MID MID P1E P1EB VDD VSS tgate_hv_n0p3x0p45_p0p3x0p45
XS2 MID MID P2 P2B VDD VSS tgate_hv_n0p3x0p45_p0p3x0p45
XS2E MID MID P2E P2EB VDD VSS tgate_hv_n0p3x0p45_p0p3x0p45

* The reset switch is taken as the minimum gate, as in the reset pulse width of the ramp's rules
XRESET MID MID RSTI RSTIB VDD VSS tgate_hv_n0p3x0p45_p0p3x0p45

* wiring, estimated as about 300 um of Metal4 route until the block's layout is extracted
CP1 P1 VSS {cwire}
CP1B P1B VSS {cwire}
CP1E P1E VSS {cwire}
CP1EB P1EB VSS {cwire}
CP2 P2 VSS {cwire}
CP2B P2B VSS {cwire}
CP2E P2E VSS {cwire}
CP2EB P2EB VSS {cwire}
CRSTI RSTI VSS {cwire}
CRSTIB RSTIB VSS {cwire}

* CLK rises at every half period and falls at every whole one, unless a stop flag holds it.
* Each flag switches while CLK already sits at the level it holds, so CLK keeps its 1 ns edges.
VFREE FREE 0 pulse(0 {vdd} {period / 2} 1n 1n {period / 2 - 1n} {period})
VSTOPLOW STOPLOW 0 pwl(0 0 {32.1 * period} 0 {32.1 * period + 1n} 1 {33.2 * period} 1 {33.2 * period + 1n} 0)
VSTOPHIGH STOPHIGH 0 pwl(0 0 {35.6 * period} 0 {35.6 * period + 1n} 1 {37.6 * period} 1 {37.6 * period + 1n} 0)
BCLK CLK 0 V = v(FREE) * (1 - v(STOPLOW)) * (1 - v(STOPHIGH)) + {vdd} * v(STOPHIGH)

* RST: a first release, clocked periods 2 to 6.5, then releases 5, 25 and 45 % of a period into a
* high phase and into a low phase, a pulse with CLK stopped low and one with CLK stopped high
VRST RST 0 pwl(0 {vdd} {0.75 * period} {vdd} {0.75 * period + 1n} 0
+ {7.2 * period} 0 {7.2 * period + 1n} {vdd} {8.55 * period} {vdd} {8.55 * period + 1n} 0
+ {11.2 * period} 0 {11.2 * period + 1n} {vdd} {12.75 * period} {vdd} {12.75 * period + 1n} 0
+ {15.2 * period} 0 {15.2 * period + 1n} {vdd} {16.95 * period} {vdd} {16.95 * period + 1n} 0
+ {19.2 * period} 0 {19.2 * period + 1n} {vdd} {20.05 * period} {vdd} {20.05 * period + 1n} 0
+ {23.2 * period} 0 {23.2 * period + 1n} {vdd} {24.25 * period} {vdd} {24.25 * period + 1n} 0
+ {27.2 * period} 0 {27.2 * period + 1n} {vdd} {28.45 * period} {vdd} {28.45 * period + 1n} 0
+ {32.6 * period} 0 {32.6 * period + 1n} {vdd} {33.0 * period} {vdd} {33.0 * period + 1n} 0
+ {35.8 * period} 0 {35.8 * period + 1n} {vdd} {36.3 * period} {vdd} {36.3 * period + 1n} 0)

* PD high for six periods with CLK running, rising and falling halfway through a high phase
VPD PD 0 pwl(0 0 {39.75 * period} 0 {39.75 * period + 1n} {vdd} {45.75 * period} {vdd} {45.75 * period + 1n} 0)

.control
set num_threads=1
let half = supply / 2
let runt_level = supply / 10
* Run a quarter period past the CLK edge at 46 periods, the first one after PD falls.
let run_end = 46.25 * period

* Cap the step at the 1 ns of the input edges. The sources put time points at every edge, and
* the truncation error shortens the step inside each switching event. Tighten chgtol from its
* default of 1e-14 C, more than a minimum gate holds, because at the default the step grew through
* the switching of a transistor-level generator until ngspice stopped at the ff corners.
option chgtol=1e-16
tran 0.1n $&run_end 0 1n
let finished = 0
let finished = vecmax(time)
if finished < run_end - 1n
  echo "error: the transient stopped early"
  quit 1
end

* Every meas writes to /dev/null, so that the figures below are the only name = value lines.

* on level of every switch, which rises as the switch closes
let on_p1 = v(p1)
let on_p1b = supply - v(p1b)
let on_p1e = v(p1e)
let on_p1eb = supply - v(p1eb)
let on_p2 = v(p2)
let on_p2b = supply - v(p2b)
let on_p2e = v(p2e)
let on_p2eb = supply - v(p2eb)

* clocked periods: CLK crossings 4 to 12, from the falling edge at 2 periods
* Even crossings are falling edges, where the P1 group closes and the P2 group opened last.
let dead_rise_ns = 1e3
let dead_fall_ns = 1e3
let lead_p1e_ns = 1e3
let lead_p2e_ns = 1e3
let p2_min_ns = 1e3
let previous_off = 0
let crossing = 4
while crossing <= 12
  let number = crossing
  meas tran clock_edge when v(clk)=$&half cross=$&number > /dev/null
  let number = crossing + 1
  meas tran next_edge when v(clk)=$&half cross=$&number > /dev/null
  let number = crossing + 2
  meas tran third_edge when v(clk)=$&half cross=$&number > /dev/null
  let edge_ns = clock_edge * 1e9
  let next_ns = next_edge * 1e9
  let third_ns = third_edge * 1e9
  let falling = crossing % 2 eq 0
  if falling
    set nets = ( p1 p1b p1e p1eb )
  else
    set nets = ( p2 p2b p2e p2eb )
  end

  * close and open times of the group, the first two nets being the main phase
  let first_on = run_end
  let last_off = 0
  let main_off = run_end
  let early_off = 0
  let role = 0
  foreach net $nets
    let t_on = -1
    meas tran t_on when on_$net=$&half rise=1 from=$&clock_edge to=$&next_edge > /dev/null
    if t_on < 0
      echo "error: $net does not close its switch between the CLK edges at $&edge_ns ns and $&next_ns ns"
      quit 1
    end
    let t_off = -1
    meas tran t_off when on_$net=$&half fall=1 from=$&t_on to=$&third_edge > /dev/null
    if t_off < 0
      echo "error: $net does not open its switch before the CLK edge at $&third_ns ns"
      quit 1
    end
    if t_on < first_on
      let first_on = t_on
    end
    if t_off > last_off
      let last_off = t_off
    end
    if role < 2 & t_off < main_off
      let main_off = t_off
    end
    if role >= 2 & t_off > early_off
      let early_off = t_off
    end
    if role = 0 & not falling
      let width_ns = (t_off - t_on) * 1e9
      if width_ns < p2_min_ns
        let p2_min_ns = width_ns
      end
    end
    let role = role + 1
  end

  * dead time before this group closed, and lead of its early copies
  let dead_ns = (first_on - previous_off) * 1e9
  let lead_ns = (main_off - early_off) * 1e9
  if crossing > 4 & not falling & dead_ns < dead_rise_ns
    let dead_rise_ns = dead_ns
  end
  if crossing > 4 & falling & dead_ns < dead_fall_ns
    let dead_fall_ns = dead_ns
  end
  if falling & lead_ns < lead_p1e_ns
    let lead_p1e_ns = lead_ns
  end
  if not falling & lead_ns < lead_p2e_ns
    let lead_p2e_ns = lead_ns
  end
  let previous_off = last_off
  let crossing = crossing + 1
end

* releases: RST falls 2 to 7, each window closing at the next RST rise
let release_min_ns = 1e3
let release_max_ns = -1e3
let p2_release_min_ns = 1e3
let release = 2
while release <= 7
  meas tran released when v(rst)=$&half fall=$&release > /dev/null
  meas tran window_end when v(rst)=$&half rise=$&release > /dev/null
  meas tran clock_fall when v(clk)=$&half fall=1 from=$&released to=$&window_end > /dev/null
  let released_ns = released * 1e9
  let rsti_fall = -1
  meas tran rsti_fall when v(rsti)=$&half fall=1 from=$&released to=$&window_end > /dev/null
  if rsti_fall < 0
    echo "error: RSTI does not fall after the release at $&released_ns ns"
    quit 1
  end
  let delay_ns = (rsti_fall - clock_fall) * 1e9
  if delay_ns < release_min_ns
    let release_min_ns = delay_ns
  end
  if delay_ns > release_max_ns
    let release_max_ns = delay_ns
  end

  * first two excursions of P2 above a tenth of the supply; one that stays under half is a runt of width 0
  let start = released
  let pulse = 0
  while pulse < 2
    let up = -1
    meas tran up when v(p2)=$&runt_level rise=1 from=$&start to=$&window_end > /dev/null
    if up < 0
      echo "error: P2 does not rise twice after the release at $&released_ns ns"
      quit 1
    end
    let down = -1
    meas tran down when v(p2)=$&runt_level fall=1 from=$&up to=$&window_end > /dev/null
    if down < 0
      echo "error: P2 does not fall twice after the release at $&released_ns ns"
      quit 1
    end
    meas tran peak max v(p2) from=$&up to=$&down > /dev/null
    let width_ns = 0
    if peak > half
      meas tran high_from when v(p2)=$&half rise=1 from=$&up to=$&down > /dev/null
      meas tran high_to when v(p2)=$&half fall=1 from=$&high_from to=$&down > /dev/null
      let width_ns = (high_to - high_from) * 1e9
    end
    if width_ns < p2_release_min_ns
      let p2_release_min_ns = width_ns
    end
    let start = down
    let pulse = pulse + 1
  end
  let release = release + 1
end

* reset with CLK stopped low, RST pulse 7
meas tran set_low when v(rst)=$&half rise=7 > /dev/null
meas tran unset_low when v(rst)=$&half fall=8 > /dev/null
let rsti_rise = -1
meas tran rsti_rise when v(rsti)=$&half rise=1 from=$&set_low to=$&unset_low > /dev/null
if rsti_rise < 0
  echo "error: RSTI does not rise with CLK stopped low"
  quit 1
end
let reset_low_ns = (rsti_rise - set_low) * 1e9

* reset with CLK stopped high, RST pulse 8, which must also end P2
meas tran set_high when v(rst)=$&half rise=8 > /dev/null
meas tran unset_high when v(rst)=$&half fall=9 > /dev/null
let rsti_rise = -1
meas tran rsti_rise when v(rsti)=$&half rise=1 from=$&set_high to=$&unset_high > /dev/null
if rsti_rise < 0
  echo "error: RSTI does not rise with CLK stopped high"
  quit 1
end
let reset_high_ns = (rsti_rise - set_high) * 1e9
let p2_fall = -1
meas tran p2_fall when v(p2)=$&half fall=1 from=$&set_high to=$&unset_high > /dev/null
if p2_fall < 0
  echo "error: P2 does not fall when RST rises with CLK stopped high"
  quit 1
end
let reset_p2_off_ns = (p2_fall - set_high) * 1e9

* power-down, PD rising and falling while CLK is high
let pd_level = supply * 0.9
meas tran pd_on when v(pd)=$&half rise=1 > /dev/null
meas tran pd_off when v(pd)=$&half fall=1 > /dev/null
meas tran pd_falling when v(pd)=$&pd_level fall=1 > /dev/null

* Refuse the case if P2 is already off when PD rises, because it would not test turning P2 off.
meas tran p2_at_pd find v(p2) at=$&pd_on > /dev/null
if p2_at_pd < half
  echo "error: P2 is not high when PD rises"
  quit 1
end

* time from PD rising to the later of P2 and P2E falling, a P2E already low counting as 0
let p2_open = -1
meas tran p2_open when v(p2)=$&half fall=1 from=$&pd_on to=$&pd_off > /dev/null
if p2_open < 0
  echo "error: P2 does not fall while PD is high"
  quit 1
end
let pd_p2_off_ns = (p2_open - pd_on) * 1e9
meas tran p2e_at_pd find v(p2e) at=$&pd_on > /dev/null
if p2e_at_pd >= half
  let p2e_open = -1
  meas tran p2e_open when v(p2e)=$&half fall=1 from=$&pd_on to=$&pd_off > /dev/null
  if p2e_open < 0
    echo "error: P2E does not fall while PD is high"
    quit 1
  end
  if p2e_open > p2_open
    let pd_p2_off_ns = (p2e_open - pd_on) * 1e9
  end
end

* P2 and P2E must stay low from a fifth of a period after PD rises until the first falling CLK
* edge after PD falls, because the internal reset is only released at that edge
let peak_from = pd_on + period / 5
let peak_to = -1
meas tran peak_to when v(clk)=$&half fall=1 from=$&pd_off > /dev/null
if peak_to < 0
  echo "error: CLK does not fall after PD falls"
  quit 1
end
meas tran p2_peak max v(p2) from=$&peak_from to=$&peak_to > /dev/null
meas tran p2e_peak max v(p2e) from=$&peak_from to=$&peak_to > /dev/null
let pd_p2_peak_v = p2_peak
if p2e_peak > p2_peak
  let pd_p2_peak_v = p2e_peak
end

* RSTI high and PDB low from a quarter period after PD rises until PD starts to fall
let settled = pd_on + period / 4
meas tran rsti_least min v(rsti) from=$&settled to=$&pd_falling > /dev/null
meas tran pdb_most max v(pdb) from=$&settled to=$&pd_falling > /dev/null
if rsti_least <= half
  echo "error: RSTI falls to $&rsti_least V with PD high"
  quit 1
end
if pdb_most >= half
  echo "error: PDB rises to $&pdb_most V with PD high"
  quit 1
end

echo "dead_rise_ns = $&dead_rise_ns"
echo "dead_fall_ns = $&dead_fall_ns"
echo "lead_p1e_ns = $&lead_p1e_ns"
echo "lead_p2e_ns = $&lead_p2e_ns"
echo "p2_min_ns = $&p2_min_ns"
echo "reset_low_ns = $&reset_low_ns"
echo "reset_high_ns = $&reset_high_ns"
echo "reset_p2_off_ns = $&reset_p2_off_ns"
echo "release_min_ns = $&release_min_ns"
echo "release_max_ns = $&release_max_ns"
echo "p2_release_min_ns = $&p2_release_min_ns"
echo "pd_p2_off_ns = $&pd_p2_off_ns"
echo "pd_p2_peak_v = $&pd_p2_peak_v"
.endc

.end
