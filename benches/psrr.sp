* psrr: rejection of avdd at the unity-gain buffer's output, at 0.1 Hz
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/opamp_ctl.spice
.include $ROOT/spice/dactrimopamp_analog.spice
.include $ROOT/benches/run_mode.inc

* unity-gain buffer, fixed input
vin in_s 0 {vdd/2}
rin in_s inp 1k
xdut avdd dvdd 0 inp out out ibias cal_l rst_l code_l6 code_l5 code_l4 code_l3 code_l2 code_l1 code_l0
+ cmp bias_ok_l dactrimopamp_analog

* load to mid-supply
rload out mid 10k
cload out mid 100p

* the DAC reference's guesses, after the last element (note: initial guesses
* inside a product cell)
.include $ROOT/benches/reference_guesses.inc

.control
set num_threads=1
* A small-signal run, since a DC difference would sit below the solver's tolerance.
alter vavdd ac = 1

* sentinel for a failed meas
let gain = 1000
ac dec 10 0.1 10

* response at 0.1 Hz
meas ac gain find vdb(out) at=0.1

* Below -160 dB (10 nV a volt) the response can't be told from rounding and
* gmin paths, and would read as a huge rejection, so no figure is printed.
let floor = -160
if gain < 999
  if gain > floor
    let psrr = -gain
    echo "psrr_db = $&psrr"
  else
    echo "psrr: response $&gain dB below the $&floor dB floor"
  end
end
.endc
.end
