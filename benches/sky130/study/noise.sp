PUF amplifier noise at the bitlines and the latch inputs, in the activate phase

* supply; rows 0 to 7 on, bitlines released, latch in reset
vdd vdd 0 {vdd}
veq eq 0 0
vsa saen 0 {vdd}
vrow row 0 {vdd}

* two columns with the amplifier and its dummies
xcol0 vdd 0 0 bl0 row row row row row row row row 0 0 0 0 0 0 0 0 puf_column
xcol1 vdd 0 0 bl1 row row row row row row row row 0 0 0 0 0 0 0 0 puf_column
iprobe 0 bl0 dc 0 ac 1
xsa vdd 0 bl0 bl1 eq saen out outb puf_sa
xleft vdd 0 farl bl0 eq saen outl outbl puf_sa
xright vdd 0 bl1 farr eq saen outr outbr puf_sa

* the amplifier alone, its inputs held by ideal sources at the bitline level, set after the first op
vhold hl 0 dc {vbl} ac 1
vholdr hr 0 {vbl}
xalone vdd 0 hl hr eq saen outa outba puf_sa
iprobep 0 xalone.p dc 0 ac 1

.param vbl=72m

.control
set num_threads=1
* ngspice has no noise analysis with KLU, so this bench goes back to Sparse
option sparse
op

* hold the lone amplifier's inputs at this point's bitline level
let level = v(bl0)
alter vhold dc = $&level
alter vholdr dc = $&level
op
let value = 1000 * v(bl0)
set bitline_mv = "$&value"
let value = 1000 * v(xsa.p)
set preamp_mv = "$&value"

* resistances seen at the bitline and at the latch input, from a low-frequency ac analysis
ac lin 1 1k 1k
let value = 1e-3 * abs(v(bl0))
set r_bitline_kohm = "$&value"
let value = 1e-3 * abs(v(xalone.p))
set r_latch_kohm = "$&value"
let value = 1e-3 * abs(v(xsa.p) - v(xsa.q))
set gain_current_kohm = "$&value"

* noise of the bitline, cells and loads included, and of the preamplifier alone at its output
noise v(bl0) iprobe dec 20 1e6 1e11
let value = 1e6 * onoise_total
set bitline_noise_uv = "$&value"
setplot previous
wrdata bitline_spectrum.txt onoise_spectrum
noise v(xalone.p) vhold dec 20 1e6 1e11
let value = 1e6 * onoise_total
set latch_noise_uv = "$&value"
setplot previous
wrdata latch_spectrum.txt onoise_spectrum
noise v(xsa.p, xsa.q) iprobe dec 20 1e6 1e11
let value = 1e6 * onoise_total
set output_noise_uv = "$&value"

let bitline_mv = $bitline_mv
let preamp_mv = $preamp_mv
let r_bitline_kohm = $r_bitline_kohm
let r_latch_kohm = $r_latch_kohm
let gain_current_kohm = $gain_current_kohm
let bitline_noise_uv = $bitline_noise_uv
let latch_noise_uv = $latch_noise_uv
let output_noise_uv = $output_noise_uv
let bitline_source_na = bitline_noise_uv / r_bitline_kohm
let latch_source_na = latch_noise_uv / r_latch_kohm
print bitline_mv preamp_mv r_bitline_kohm r_latch_kohm gain_current_kohm bitline_noise_uv latch_noise_uv output_noise_uv bitline_source_na latch_source_na
.endc
.end
