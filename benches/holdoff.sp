* holdoff_delay with its quench and reset loads

* SUPPLY
vdd vdd 0 {vdd}

* HOLD-OFF REFERENCE LINE
* The pixel's own bias block makes vbho from the 1 uA reference, so the NMOS mirror that feeds
* the line moves with the corner as it does in the pixel. pre and sense sit at their rest levels.
iiref iref 0 1u
vpre pre 0 0.8
vsense sense 0 0.1
xbias vdd 0 iref 0 0 0 0 0 pre sense vbho bias_dac

* SETTING
* 1 (01) unless a record sweeps it with --at setting=0,1,2,3
.param setting=1
.param span={setting > 1.5 ? 40n : 18n}
vsel1 sel1_source 0 {floor(setting/2)*vdd}
vsel0 sel0_source 0 {(setting - 2*floor(setting/2))*vdd}
rsel1 sel1_source sel1 1k
rsel0 sel0_source sel0 1k

* CALIBRATION END
vcal cal_source 0 pwl(0 {vdd} 7n {vdd} 7.1n 0)
rcal cal_source cal_in 1k
xcal cal_in 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2

* DETECTIONS
* Two toggles while cal is high, then two events, each longer than the hold-off, the first
* after the calibration pulse and the second after the first re-arm. The latch drops
* det about 0.3 ns after rst rises and holds it low until the source falls, as the comparator's
* own gating would.
vdet det_source 0 pwl(0 0 2n 0 2.1n {vdd} 3n {vdd} 3.1n 0 4n 0 4.1n {vdd} 5n {vdd} 5.1n 0
+ 36n 0 36.1n {vdd} {36n+span} {vdd} {36.1n+span} 0 {56n+span} 0 {56.1n+span} {vdd}
+ {56n+2*span} {vdd} {56.1n+2*span} 0)
rdet det_source det_in 1k
xseen seen det_in rst 0 0 vdd vdd seen sky130_fd_sc_hd__a21o_1
xgate seen det_in 0 0 vdd vdd det_gated sky130_fd_sc_hd__and2b_1
xdet det_gated 0 0 vdd vdd det sky130_fd_sc_hd__buf_2

* BLOCK
xdut vdd 0 vbho det cal sel1 sel0 q_on rst holdoff_delay

* LOADS
xq vdd 0 q_on anode quench_switch
canode anode 0 130f
xr vdd 0 rst cal q_on anode reset_switch
crst rst 0 10f        $ comparator gates on rst
xc vdd 0 anode ccb det rst cal vref coupling_switch
vvref vref 0 0.15
cccb ccb 0 340f       $ C_c with pre held

.tran 10p {70n+2*span} 0 10p
.save v(vdd) v(det) v(det_source) v(cal) v(q_on) v(rst)

.control
set num_threads=1
run
let half = v(vdd)[0] / 2

* NOTHING WHILE CAL IS HIGH
meas tran cal_q_on_peak max v(q_on) from=0 to=7n
meas tran cal_rst_peak max v(rst) from=0 to=7n
if cal_q_on_peak > half or cal_rst_peak > half
  echo "error: q_on or rst asserted while cal was high"
  quit
end

* FIRST EVENT
* Each edge of rst is found after the one before it, so a pulse of any width is measured whole.
meas tran holdoff_s trig v(det) val=$&half rise=1 td=35n targ v(rst) val=$&half rise=1 td=35n
meas tran rst_rise when v(rst)=$&half rise=1 td=35n
meas tran rst_fall when v(rst)=$&half fall=1 td=$&rst_rise
let rst_width_s = rst_fall - rst_rise
meas tran quench_gap_s trig v(q_on) val=$&half fall=1 td=35n targ v(rst) val=$&half rise=1 td=35n

* CALIBRATION END PULSE
meas tran cal_fall when v(cal)=$&half fall=1
meas tran cal_rst_rise when v(rst)=$&half rise=1 td=$&cal_fall
meas tran cal_rst_fall when v(rst)=$&half fall=1 td=$&cal_rst_rise
let cal_rst_width_s = cal_rst_fall - cal_rst_rise

* SECOND EVENT
* It follows the first re-arming and must match the first hold-off.
meas tran first_end when v(det_source)=$&half fall=3
meas tran holdoff_again_s trig v(det) val=$&half rise=1 td=$&first_end targ v(rst) val=$&half rise=1 td=$&first_end

let holdoff_ns = holdoff_s * 1e9
let rst_width_ns = rst_width_s * 1e9
let quench_gap_ns = quench_gap_s * 1e9
let cal_rst_width_ns = cal_rst_width_s * 1e9
let holdoff_again_ns = holdoff_again_s * 1e9
echo "holdoff_ns = $&holdoff_ns"
echo "rst_width_ns = $&rst_width_ns"
echo "quench_gap_ns = $&quench_gap_ns"
echo "cal_rst_width_ns = $&cal_rst_width_ns"
echo "holdoff_again_ns = $&holdoff_again_ns"
.endc
.end
