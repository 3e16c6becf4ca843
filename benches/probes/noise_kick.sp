Threshold of cmp_c1 against a charge step on xp at the start of integration
* ---------------------------------------------------------------------------
* noise_kick.sp  input referral of an integration node error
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

* A 10 ps current pulse into xp stands in for a noise sample. It is centred
* on instants read from the first decision of noise_op.sp: clki at 90 % of
* VDD (1.156 ns), xp or xn at VDD/2 (1.2145 ns), rn or rp at VDD/2 (1.3106 ns).
IKICK 0 xp pulse(0 0 1.151n 1p 1p 9p 10n)

* Ideal loads that bring both nodes to 15 fF in the last three cases.
CLOADP xp 0 0
CLOADN xn 0 0

Xcore vdd vss clk inp inn outp outn xp xn rn rp clki tail cmp_c1_probe

.control
set num_threads=1
compose delays  values 1.151n 1.151n 1.151n 1.2095n 1.2095n 1.3056n 1.3056n 1.151n 1.151n 1.151n
compose charges values (-20) 0 20 (-20) 20 (-20) 20 (-20) 0 20
compose loaded  values 0 0 0 0 0 0 0 1 1 1
foreach case 0 1 2 3 4 5 6 7 8 9
  let delay = delays[$case]
  let charge = charges[$case]
  let load = loaded[$case]
  let cloadp = load * 11.42e-15
  let cloadn = load * 12.81e-15
  alter cloadp = $&cloadp
  alter cloadn = $&cloadn
  let amplitude = charge * 1e-18 / 10e-12
  alter @ikick[pulse] = [ 0 $&amplitude $&delay 1p 1p 9p 10n ]

  * one decision per run, 15 halvings of 100 mV
  let lo = -0.05
  let hi = 0.05
  repeat 15
    let mid = (lo + hi) / 2
    let vp = 0.9 + mid / 2
    let vn = 0.9 - mid / 2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran 1p 3n
    meas tran decision find v(outp) at=2.9n
    if decision > 0.9
      let hi = mid
    else
      let lo = mid
    end
    destroy all
  end
  let threshold = (lo + hi) / 2 * 1000
  echo result loaded $&load delay_s $&delay charge_ac $&charge threshold_mv $&threshold
end
quit
.endc

.end
