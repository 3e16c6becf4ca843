Threshold of cmp_c1 against integration node load
* ---------------------------------------------------------------------------
* trim_sensitivity.sp  threshold shift per femtofarad of imbalance
* ---------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/probes/runs/cmp_c1_probe.spice
.temp 27
.options klu

VDD  vdd 0 1.8
VSS  vss 0 0
VCLK clk 0 pulse(0 1.8 1n 50p 50p 0.95n 4n)
VINP inp 0 0.9
VINN inn 0 0.9

* Ideal loads on the integration nodes stand in for the two trim arrays.
CTRIMP xp 0 7f
CTRIMN xn 0 7f

Xcore vdd vss clk inp inn outp outn xp xn rn rp clki tail cmp_c1_probe

* ---------------------------------------------------------------------------
* Threshold search
* ---------------------------------------------------------------------------

.control
set num_threads=1

* cases: base load per node and imbalance cp - cn (fF)
compose bases  values 7 7 7 7 7 10.9 10.9 10.9 10.9 10.9
compose deltas values (-2) 0 2 (-10) 10 (-2) 0 2 (-18) 18
foreach case 0 1 2 3 4 5 6 7 8 9
  let base = bases[$case]
  let delta = deltas[$case]
  let cp = (base + delta / 2) * 1e-15
  let cn = (base - delta / 2) * 1e-15
  alter ctrimp = $&cp
  alter ctrimn = $&cn

  * one decision per run, 15 halvings of 400 mV
  let lo = -0.2
  let hi = 0.2
  repeat 15
    let mid = (lo + hi) / 2
    let vp = 0.9 + mid / 2
    let vn = 0.9 - mid / 2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran 10p 3n
    meas tran decision find v(outp) at=2.9n
    if decision > 0.9
      let hi = mid
    else
      let lo = mid
    end
    destroy all
  end
  let threshold = (lo + hi) / 2 * 1000
  echo result base_ff $&base delta_ff $&delta threshold_mv $&threshold
end
quit
.endc

.end
