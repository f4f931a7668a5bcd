* ==============================================================================
* read_cm.sp               amplifier output common mode while converting
* ==============================================================================

* Control lines, included inside the .control section of a whole-macro deck
* after its transient, with the vectors first and until set. The common mode
* less VCM is read 2 ns before each CLK rise of a period with RUN high, late
* in the amplify phase where the comparators strobe.

let half = 0.5*v(vdd)[0]
let cm_count = 0
let cm_sum = 0
let cm_low_mv = 1e6
let cm_high_mv = -1e6
let n = 0
let at = tclk - 2e-9
while at lt until
  if at gt first
    meas tran running find v(run) at=$&at
    if running gt half
      meas tran outp   find v(xcore.outp) at=$&at
      meas tran outn   find v(xcore.outn) at=$&at
      meas tran common find v(vcm) at=$&at
      let cm_mv = 1e3*((outp + outn)/2 - common)
      let cm_sum = cm_sum + cm_mv
      let cm_count = cm_count + 1
      if cm_mv lt cm_low_mv
        let cm_low_mv = cm_mv
      end
      if cm_mv gt cm_high_mv
        let cm_high_mv = cm_mv
      end
    end
  end
  let n = n + 1
  let at = tclk + n*period - 2e-9
end
if cm_count eq 0
  echo "error: no amplify phase with RUN high"
  quit 1
end
let cm_mean_mv = cm_sum/cm_count
echo "cm_mean_mv = $&cm_mean_mv"
echo "cm_low_mv = $&cm_low_mv"
echo "cm_high_mv = $&cm_high_mv"
