* oxf_dffsr_x1 settled setup and RESET_B recovery, bisected to 0.5 ps, 1 fF on Q

* Every transient starts from the operating point of its set-up levels: RESET_B low, SET_B
* high, CLK low and D at its level. Each probe moves the edges by altering the three PWL
* sources. The probed edge (D for setup, RESET_B for recovery) has its 50 % point at 2.5 ns,
* and CLK's 50 % point comes offset after it.
vdd vpwr 0 {vdd}
vd d 0 pwl(0 0 2.4917n 0 2.5083n {vdd})
vrst reset_b 0 pwl(0 0 0.1583n 0 0.2417n {vdd})
vclk clk 0 pwl(0 0 3.4917n 0 3.5083n {vdd})
xdut clk d q reset_b vpwr 0 0 vpwr vpwr oxf_dffsr_x1
cq q 0 1f

.control
* Keep the search's state in variables, because each tran makes a new current plot and
* vectors made by let before it are out of reach after it.
op
let half = v(vpwr) / 2
let vdd_level = v(vpwr)
set half = "$&half"
set vdd = "$&vdd_level"

* Points: setup of the rising D edge at CLK 0.01 / D 0.01 ns, then RESET_B recovery at
* CLK 0.01 / RESET_B 0.01 ns and at CLK 1.5 / RESET_B 0.01 ns. Ramps are 0-100 %, slew / 0.6.
set names = ( setup_rise recovery_00 recovery_20 )
set clock_ramps = ( 16.6667e-12 16.6667e-12 2.5e-9 )
set lows = ( -0.3e-9 -0.5e-9 -0.5e-9 )
set pin_ramp = 16.6667e-12
set edge = 2.5e-9
set high_end = 1.5e-9
set aheads = ( 3 5 )

* For setup, RESET_B clears the cell from t = 0 and is released at 0.2 ns with a 50 ps slew,
* 2.3 ns ahead of D's edge.
set release = 0.2e-9
set release_ramp = 83.3333e-12

* Per point, time the reference clk-to-Q with the probed edge 3 ns and 5 ns ahead of CLK,
* probe the near and far ends, which must straddle, then bisect to 0.5 ps. A probe passes
* when Q is high 1 ns after CLK's ramp ends and its clk-to-Q is at most 110 % of the 3 ns
* reference. Each transient stops just past that level's time. Time steps are at most
* 1.98 ps, because steps of exactly 2 ps can land a hair short of the stop, where ngspice 45
* ends with a time step too small.
foreach point 1 2 3
  set low = $lows[$point]
  set high = $high_end
  set step = 0
  set state = 0
  while $state = 0
    if $step < 2
      let index = $step + 1
      set index = "$&index"
      let offset = 1e-9 * $aheads[$index]
      set offset = "$&offset"
    else
      if $step = 2
        set offset = $low
      else
        if $step = 3
          set offset = $high
        else
          let middle = ($high + $low) / 2
          set offset = "$&middle"
        end
      end
    end

    * Place the edges and run the probe
    let clock_a = $edge + ($offset) - $clock_ramps[$point] / 2
    let clock_b = clock_a + $clock_ramps[$point]
    let pin_a = $edge - $pin_ramp / 2
    let pin_b = pin_a + $pin_ramp
    let release_a = $release - $release_ramp / 2
    let release_b = release_a + $release_ramp
    let at = $edge + ($offset) + $clock_ramps[$point] / 2 + 1e-9
    set at = "$&at"
    alter @vclk[pwl] = [ 0 0 $&clock_a 0 $&clock_b $vdd ]
    if $point = 1
      alter @vd[pwl] = [ 0 0 $&pin_a 0 $&pin_b $vdd ]
      alter @vrst[pwl] = [ 0 0 $&release_a 0 $&release_b $vdd ]
    else
      alter @vd[pwl] = [ 0 $vdd $&pin_a $vdd $&pin_b $vdd ]
      alter @vrst[pwl] = [ 0 0 $&pin_a 0 $&pin_b $vdd ]
    end
    if $step < 2
      tran 2p 10n 0 1.98p
    else
      if $point = 3
        tran 2p 6.3n 0 1.98p
      else
        tran 2p 5.1n 0 1.98p
      end
    end

    * Judge the probe
    meas tran probe_level find v(q) at=$at
    set passed = 0
    if probe_level > $half
      meas tran probe_clkq trig v(clk) val=$half rise=1 targ v(q) val=$half rise=1
      if $step < 2
        set passed = 1
        let clkq_ps = 1e12 * probe_clkq
        echo "$names[$point]_reference_$aheads[$index]ns_ps = $&clkq_ps"
        if $step = 0
          set reference = "$&probe_clkq"
        end
      else
        if probe_clkq <= 1.1 * $reference
          set passed = 1
        end
      end
    end

    * Check the references and the ends, then halve the bracket
    if $step < 2
      if $passed = 0
        echo "error: oxf_dffsr_x1 at VDD $vdd V: $names[$point] does not capture with its edge $offset s ahead of CLK"
        set state = 2
      end
    else
      if $step = 2
        set low_passes = $passed
      else
        if $step = 3
          if $low_passes = 1 or $passed = 0
            echo "error: oxf_dffsr_x1 at VDD $vdd V: the bracket of $names[$point] does not straddle (passes $low_passes at $low s and $passed at $high s)"
            set state = 2
          end
        else
          if $passed = 1
            set high = $offset
          else
            set low = $offset
          end
        end
        if $state = 0
          let width = $high - $low
          if width <= 0.5e-12
            set state = 1
          end
        end
      end
    end
    let next = $step + 1
    set step = "$&next"
  end
  if $state = 1
    let figure = 1e12 * $high
    echo "$names[$point]_ps = $&figure"
  end
end
.endc
.end
