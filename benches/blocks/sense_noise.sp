* sense_noise: carm_sense preamplifier input-referred noise in the sense phase
* This is an estimate. ngspice has no periodic noise analysis and its devices
* make no noise in a transient, so .noise linearises the preamplifiers at a DC
* bias point held in the sense phase, and the sampled decision is not simulated.
.option num_threads=1

* SUPPLY
vsup vdd 0 {vdd}

* SENSE PHASE
* SAE high turns the tails on, and STROBE low keeps the latch foot and head off.
vsae sae 0 {vdd}
vstrobe strobe 0 0

* LINES
* BL sits at its precharged level and BLB 100 mV below it, the split that the
* stage must resolve, as at the strobe of a read of a 1. The differential source
* reaches the lines through noiseless halves about their mean.
vdiff diff 0 dc 0.1 ac 1
vmean vdd mean 0.05
ebl bl mean diff 0 0.5
eblb blb mean diff 0 -0.5

* SENSE STAGE
x1 bl blb sae strobe q wback vdd 0 carm_sense
cq q 0 10f
cwback wback 0 3f

.control
set num_threads=1
op
let level = v(x1.out)
set out_v = "$&level"
let level = v(x1.outb)
set outb_v = "$&level"

* SPOT DENSITIES
* A one-point sweep leaves only the spectrum plot, which is current after it.
noise v(x1.out, x1.outb) vdiff lin 1 1meg 1meg
let density = inoise_spectrum*1e9
set in_1mhz = "$&density"
let gain = onoise_spectrum/inoise_spectrum
set gain_1mhz = "$&gain"
noise v(x1.out, x1.outb) vdiff lin 1 100meg 100meg
let density = inoise_spectrum*1e9
set in_100mhz = "$&density"
noise v(x1.out, x1.outb) vdiff lin 1 1g 1g
let density = inoise_spectrum*1e9
set in_1ghz = "$&density"
let gain = onoise_spectrum/inoise_spectrum
set gain_1ghz = "$&gain"

* BAND OF THE SENSE WINDOW
* An average over a window T passes noise in a band of 1/(2T). T is 0.6 ns, the
* sense bench's SAE-to-STROBE interval, under the shortest of the macro (0.64 ns
* at ff_hot in the timing_phases block run), so the band is the widest at any
* corner. The band starts at 1 Hz because flicker noise slower than the window
* stands as an offset on every decision that it lasts through.
let band = 1/(2*0.6e-9)
set band = "$&band"
let band_ghz = band/1e9
set band_ghz = "$&band_ghz"

* INTEGRATED NOISE
* A sweep leaves its totals plot current.
noise v(x1.out, x1.outb) vdiff dec 20 1 $band
let total = inoise_total*1e6
set rms_in = "$&total"
let ratio = 0.1/inoise_total
set split_over_rms = "$&ratio"
noise v(x1.out, x1.outb) vdiff dec 20 1meg $band
let total = inoise_total*1e6
set rms_above_1mhz = "$&total"

echo "out_v = $out_v"
echo "outb_v = $outb_v"
echo "gain_1mhz = $gain_1mhz"
echo "gain_1ghz = $gain_1ghz"
echo "inoise_1mhz_nv = $in_1mhz"
echo "inoise_100mhz_nv = $in_100mhz"
echo "inoise_1ghz_nv = $in_1ghz"
echo "band_ghz = $band_ghz"
echo "rms_in_uv = $rms_in"
echo "rms_above_1mhz_uv = $rms_above_1mhz"
echo "split_over_rms = $split_over_rms"
quit
.endc
.end
