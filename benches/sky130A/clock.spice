* clock_gen alone: 8 MHz clk at 40% and 60% duty, chop_en dropped in each phase and swept across the phase-2 edge
.param supply = {vdd}
.param period = 125n
.param edge = 0.5n
.param duty = 0.4
.param release = 150n
.param drop = 822.5n

* clk passes half the supply on its way up at 10 ns + k * period, chop_en at release and drop
vsupply vdd 0 {supply}
vground vss 0 0
vclk clk 0 pulse(0 {supply} {10n - edge/2} {edge} {edge} {duty*period - edge} {period})
venable chop_en 0 pwl(0 0 {release - edge/2} 0 {release + edge/2} {supply} {drop - edge/2} {supply} {drop + edge/2} 0)

Xdut clk chop_en ph1 ph1_b ph2 ph2_b vdd vss clock_gen

* chopper gates, 100 fF on each phase
cph1 ph1 vss 100f
cph1_b ph1_b vss 100f
cph2 ph2 vss 100f
cph2_b ph2_b vss 100f

* the default truncation tolerance moves the edges by up to 0.15 ns from one chop period to the next
.option trtol=1

.control
set least_gap = 1e3
set worst_duty = 50
* Only ph1 and ph2 must never be on together, since they drive the input chopper. The output
* choppers take ph1_b, ph2_b and ph1, ph2 the other way round, and are meant to be made before
* broken.
set phases = ( on1 on2 )
set others = ( on2 on1 )

* The enable is released at 150 ns, so phase 2 starts on the clk edges at 385, 635 and 885 ns.
* chop_en then falls in the middle of phase 1, in the middle of phase 2, and around the edge at
* 385 ns that starts phase 2, until after the phase outputs have changed.
foreach duty 0.4 0.6
  foreach fall 822.5 447.5 384 385 385.5 386 386.5 387 388 389 391
    let fall_s = $fall * 1e-9
    let stop_s = 660e-9
    if $fall eq 822.5
      let stop_s = 1160e-9
    end
    alterparam duty = $duty
    alterparam drop = $&fall_s
    reset
    tran 50p $&stop_s 0 1n

    * A phase counts as on from 10% of the supply toward its active level, below the threshold
    * of any switch it drives. The mid levels time the duty.
    let supply = v(vdd)
    let on1 = v(ph1)/supply - 0.1
    let on2 = v(ph2)/supply - 0.1
    let mid1 = v(ph1)/supply - 0.5
    let mid2 = v(ph2)/supply - 0.5

    * interpolated zero crossings, 1e3 s where there is none
    let points = length(time)
    let start = time[0,points-2]
    let finish = time[1,points-1]
    foreach level on1 on2 mid1 mid2
      let signal = $level
      let low = signal[0,points-2]
      let high = signal[1,points-1]
      let rising = low le 0 and high gt 0
      let falling = low gt 0 and high le 0
      let crossing = rising or falling
      let at = start - low * (finish - start) / ((high - low) * crossing + (not crossing))
      let rise_$level = at * rising + 1e3 * (not rising)
      let fall_$level = at * falling + 1e3 * (not falling)
    end

    * At each turn-on after the divider has settled, the gap back to the other phase's last
    * turn-off; if the other phase is still on, the time both stay on counts against it.
    let settled = 150e-9
    let gaps = 1e3
    let handovers = 0
    foreach pair 1 2
      let turning_on = rise_$phases[$pair]
      let turning_off = fall_$phases[$pair]
      let other_on = rise_$others[$pair]
      let other_off = fall_$others[$pair]
      let other_level = $others[$pair]
      let now = vecmin(turning_on + 1e3 * (turning_on le settled))
      while now < 1
        let other_last_off = vecmax(other_off * (other_off lt now))
        let other_last_on = vecmax(other_on * (other_on lt now))
        let still_on = (other_last_on gt other_last_off) or (other_last_off eq 0 and other_level[0] gt 0)
        if still_on
          let first_end = vecmin(turning_off + 1e3 * (turning_off le now))
          let other_end = vecmin(other_off + 1e3 * (other_off le now))
          let gaps = min(gaps, now - min(first_end, other_end))
          let handovers = handovers + 1
        else
          if other_last_off > 0
            let gaps = min(gaps, now - other_last_off)
            let handovers = handovers + 1
          end
        end
        let now = vecmin(turning_on + 1e3 * (turning_on le now))
      end
    end

    * both phases on at a sample with no turn-on to show it, as in a state held from the start
    let both = on1 gt 0 and on2 gt 0
    let both = both and time gt settled
    let overlap = mean(both[1,points-1] * (finish - start)) * (points - 1)
    if overlap gt 0 and gaps gt 0
      let gaps = -overlap
    end

    * Every run hands over to phase 2 at 385 ns and back, so a run without a handover has no
    * gap to show and counts as a failure.
    if handovers eq 0
      echo "run duty $duty fall $fall ns: the phases never hand over"
      let gaps = -1e-6
    end
    let gap_ns = gaps * 1e9
    echo "run duty $duty fall $fall ns: least gap $&gap_ns ns over $&handovers handovers"
    let least = min($least_gap, gap_ns)
    set least_gap = $&least

    * phase 1 and phase 2 of the second full chop period, timed at half the supply
    if $fall eq 822.5
      let ph1_on = vecmin(rise_mid1 + 1e3 * (rise_mid1 le 450e-9))
      let ph1_off = vecmin(fall_mid1 + 1e3 * (fall_mid1 le ph1_on))
      let ph2_on = vecmin(rise_mid2 + 1e3 * (rise_mid2 le ph1_on))
      let ph2_off = vecmin(fall_mid2 + 1e3 * (fall_mid2 le ph2_on))
      let share = 0
      if ph2_off < 1
        let share = 100 * (ph1_off - ph1_on) / (ph1_off - ph1_on + ph2_off - ph2_on)
      else
        echo "run duty $duty: no full chop period to time"
      end
      echo "run duty $duty: phase 1 takes $&share % of the on time"
      if abs(share - 50) > abs($worst_duty - 50)
        set worst_duty = $&share
      end
    end
    destroy all
  end
end
echo "overlap_ns = $least_gap"
echo "duty_pct = $worst_duty"
quit
.endc
.end
