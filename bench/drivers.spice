Switch drivers into the DAC gates, codes 0, 63, 0, 31, 32, 31
.include netlist/servo_bias.spice

* supplies and reference
VSUPPLY vdd 0 {vdd}
VLOGIC vddd 0 {vddd}
IREFERENCE iref 0 10u

* DAC output held at the limiter's drain level
VOUT dacout 0 1.3

* code steps every 25 ns from code 0, with 0.2 ns edges
* Bits 0 to 4 share one waveform and bit 5 has its own, so that 0 to 63 to 0 moves every bit up
* and down and 31 to 32 to 31 moves bit 5 against the others.
VLOW low_source 0 pwl(0 0 25n 0 25.2n {vddd} 50n {vddd} 50.2n 0 75n 0 75.2n {vddd}
+ 100n {vddd} 100.2n 0 125n 0 125.2n {vddd})
VLOWB low_bar_source 0 pwl(0 {vddd} 25n {vddd} 25.2n 0 50n 0 50.2n {vddd} 75n {vddd} 75.2n 0
+ 100n 0 100.2n {vddd} 125n {vddd} 125.2n 0)
VHIGH high_source 0 pwl(0 0 25n 0 25.2n {vddd} 50n {vddd} 50.2n 0 100n 0 100.2n {vddd}
+ 125n {vddd} 125.2n 0)
VHIGHB high_bar_source 0 pwl(0 {vddd} 25n {vddd} 25.2n 0 50n 0 50.2n {vddd} 100n {vddd} 100.2n 0
+ 125n 0 125.2n {vddd})

* logic outputs, 50 ohm each
RA0 low_source a0 50
RA1 low_source a1 50
RA2 low_source a2 50
RA3 low_source a3 50
RA4 low_source a4 50
RA5 high_source a5 50
RAB0 low_bar_source ab0 50
RAB1 low_bar_source ab1 50
RAB2 low_bar_source ab2 50
RAB3 low_bar_source ab3 50
RAB4 low_bar_source ab4 50
RAB5 high_bar_source ab5 50

* drivers into the switch gates and their wires
XDRIVERS vddd 0 a0 a1 a2 a3 a4 a5 ab0 ab1 ab2 ab3 ab4 ab5 d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 vddd run off drivers
XDAC vdd 0 iref d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 dacout vbp dac
CWD0 d0 0 15f
CWD1 d1 0 15f
CWD2 d2 0 15f
CWD3 d3 0 15f
CWD4 d4 0 15f
CWD5 d5 0 15f
CWDB0 db0 0 15f
CWDB1 db1 0 15f
CWDB2 db2 0 15f
CWDB3 db3 0 15f
CWDB4 db4 0 15f
CWDB5 db5 0 15f

.control
* run the code steps
* The 200 ps step also caps the time step. A 10 ps cap took ten times as long and moved no
* overlap by more than 3 ps.
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(db0) v(db1) v(db2) v(db3) v(db4) v(db5)
save v(xdac.common0) v(xdac.common1) v(xdac.common2) v(xdac.common3) v(xdac.common4) v(xdac.common5)
save v(vddd)
tran 200p 150n

* list the codes and their steps
compose codes values 0 63 0 31 32 31
compose steps values 25e-9 50e-9 75e-9 100e-9 125e-9
let vddd_level = -1
meas tran vddd_level avg v(vddd) from = 10n to = 150n
let half = vddd_level / 2
let failures = 0
if vddd_level < 0
  let failures = 1
end
let overlap_min = 1e3
let overlap_max = 0
let crossing_up = 0
let crossing_down = 0
let common_peak = 0

* Time the overlap of each changing pair from the falling line's crossing of VDDD/2 to the
* rising line's. A bit that rises turns its output switch on (DB falls) and its dump switch off
* (D rises late), and a bit that falls does the reverse. Up and down name the bit's direction,
* not the code's, and the lower line is read over the 25 ns after each step.
let n = 0
while n < 5
  let start = steps[n]
  let stop = start + 25e-9
  let window = time ge start and time lt stop
  let before = codes[n]
  let after = codes[n + 1]
  let bit = 0
  while bit < 6
    let old = floor(before / 2^bit) - 2 * floor(before / 2^(bit + 1))
    let new = floor(after / 2^bit) - 2 * floor(after / 2^(bit + 1))
    if new ne old
      if new > old
        set falling = db{$&bit}
        set rising = d{$&bit}
        set direction = up
      else
        set falling = d{$&bit}
        set rising = db{$&bit}
        set direction = down
      end
      let fall_time = -1
      let rise_time = -1
      meas tran fall_time when v($falling) = $&half fall = 1 from = $&start to = $&stop
      meas tran rise_time when v($rising) = $&half rise = 1 from = $&start to = $&stop
      let lower = (v(d{$&bit}) + v(db{$&bit}) - abs(v(d{$&bit}) - v(db{$&bit}))) / 2
      let lower_pct = 100 * vecmax(lower * window) / vddd_level
      if fall_time < 0 or rise_time < 0
        let failures = failures + 1
        echo "code $&before to $&after, bit $&bit $direction: crossing not found"
      else
        let overlap = (rise_time - fall_time) * 1e9
        echo "code $&before to $&after, bit $&bit $direction: overlap $&overlap ns, lower line $&lower_pct %"
        if overlap < overlap_min
          let overlap_min = overlap
        end
        if overlap > overlap_max
          let overlap_max = overlap
        end
      end
      if new > old
        if lower_pct > crossing_up
          let crossing_up = lower_pct
        end
      else
        if lower_pct > crossing_down
          let crossing_down = lower_pct
        end
      end
    end
    let peak = vecmax(v(xdac.common{$&bit}) * window)
    if peak > common_peak
      let common_peak = peak
    end
    let bit = bit + 1
  end
  let n = n + 1
end

* Print the figures only when every crossing was found, since a failed measure keeps its old value.
if failures > 0
  echo "$&failures measures failed, no figures"
  quit 1
end

* report the figures
echo "overlap_min_ns = $&overlap_min"
echo "overlap_max_ns = $&overlap_max"
echo "crossing_up_pct = $&crossing_up"
echo "crossing_down_pct = $&crossing_down"
echo "common_peak_v = $&common_peak"
.endc
.end
