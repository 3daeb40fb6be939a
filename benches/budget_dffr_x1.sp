* oxf_dffr_x1 budget: clk-to-Q and setup, 50 ps ramps, 5 fF on Q

* RESET_B clears Q and is released at 0.3 ns. CLK rises at 2 ns and 6 ns with 50 ps ramps
* (20-80 %). D is a copy of dctl scaled to VDD, so each probe moves its edges by altering the
* times of dctl alone: D rises before the first clock edge and falls before the second.
.param ramp = 83.3p
vdd vpwr 0 {vdd}
vrst reset_b 0 pwl(0 0 0.3n 0 {0.3n + ramp} {vdd})
vclk clk 0 pulse(0 {vdd} 2n {ramp} {ramp} {2n - ramp} 4n)
vdctl dctl 0 pwl(0 0 1n 0 1.0833n 1 5n 1 5.0833n 0)
bd d 0 v = {vdd} * v(dctl)
xdut clk d q reset_b 0 0 vpwr vpwr oxf_dffr_x1
cq q 0 5f
.tran 2p 8n

.control
* Keep the search's state in variables, because each tran makes a new current plot and
* vectors made by let before it are out of reach after it.
set ramp = 83.3e-12
set clock = ( 2.04165e-9 6.04165e-9 )

* Time both edges from a settled cell: D is high from t = 0, through the reset, for the first
* edge and falls 2 ns ahead of the second (50 % to 50 %), because D 1 ns ahead still moves
* clk-to-Q of oxf_dffsr_x1
let a = 0.1e-9
let c = $clock[2] - 2e-9 - $ramp / 2
let b = a + $ramp
let d = c + $ramp
alter @vdctl[pwl] = [ 0 1 $&a 1 $&b 1 $&c 1 $&d 0 ]
tran 2p 8n
let vdd_level = v(vpwr)[0]
let half = vdd_level / 2
set vdd = "$&vdd_level"
set half = "$&half"
meas tran reference_rise trig v(clk) val=$half rise=1 targ v(q) val=$half rise=1
meas tran reference_fall trig v(clk) val=$half rise=2 targ v(q) val=$half fall=1
set reference = ( "$&reference_rise" "$&reference_fall" )
let clkq_ps = 1e12 * max(reference_rise, reference_fall)
echo "clkq_ps = $&clkq_ps"

* Bisect each D edge to 1 ps between D 300 ps after CLK and 1 ns before it. A probe decides
* capture by Q's level 1.9 ns after the clock edge, and times clk-to-Q only on a captured
* probe; it passes when clk-to-Q is at most 110 % of the reference. The two ends are probed
* first and must straddle.
set names = ( rising falling )
set directions = ( rise fall )
set signs = ( 1 -1 )
set setups = ( )
foreach edge 1 2
  set low = -300e-12
  set high = 1e-9
  set step = 0
  set straddles = 1
  set width = 1.3e-9
  while $width > 1e-12
    if $step = 0
      set offset = $low
    else
      if $step = 1
        set offset = $high
      else
        let middle = ($high + $low) / 2
        set offset = "$&middle"
      end
    end

    * Place D's edge and run the probe
    if $edge = 1
      let a = $clock[1] - $offset - $ramp / 2
      let c = 7.9e-9
    else
      let a = $clock[1] - 1e-9 - $ramp / 2
      let c = $clock[2] - $offset - $ramp / 2
    end
    let b = a + $ramp
    let d = c + $ramp
    alter @vdctl[pwl] = [ 0 0 $&a 0 $&b 1 $&c 1 $&d 0 ]
    if $edge = 1
      tran 2p 4n
    else
      tran 2p 8n
    end
    let at = $clock[$edge] + 1.9e-9
    meas tran probe_level find v(q) at=$&at
    set passed = 0
    if (probe_level - $half) * $signs[$edge] > 0
      meas tran probe_clkq trig v(clk) val=$half rise=$edge targ v(q) val=$half $directions[$edge]=1
      if probe_clkq <= 1.1 * $reference[$edge]
        set passed = 1
      end
    end

    * Check the bracket, then halve it
    if $step = 0
      set low_passes = $passed
    else
      if $step = 1
        if $low_passes = 1 or $passed = 0
          echo "error: oxf_dffr_x1 at VDD $vdd V: the setup bracket of the $names[$edge] D edge does not straddle capture (passes $low_passes at $low s and $passed at $high s)"
          set straddles = 0
          break
        end
      else
        if $passed = 1
          set high = $offset
        else
          set low = $offset
        end
        let width = $high - $low
        set width = "$&width"
      end
    end
    let next = $step + 1
    set step = "$&next"
  end
  if $straddles = 1
    let setup = 1e12 * $high
    echo "setup_$names[$edge]_ps = $&setup"
    set setups = ( $setups "$&setup" )
  end
end
if $#setups = 2
  let setup_ps = max($setups[1], $setups[2])
  echo "setup_ps = $&setup_ps"
end
.endc
.end
