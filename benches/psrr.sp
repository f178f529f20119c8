Mambra supply rejection from vdd to vref
*-------------------------------------------------------------------------------
* psrr.sp  small-signal ripple on vdd at code 16
*-------------------------------------------------------------------------------
.include design/mambra.spice

* supply with ripple and load
vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 0.5
cload   vref   0   2p

* trim pins at code 16
vtrim0 pin0 0 0
vtrim1 pin1 0 0
vtrim2 pin2 0 0
vtrim3 pin3 0 0
vtrim4 pin4 0 {vdig}
rtrim0 pin0 trim0 1k
rtrim1 pin1 trim1 1k
rtrim2 pin2 trim2 1k
rtrim3 pin3 trim3 1k
rtrim4 pin4 trim4 1k

* slope pins at code 2
vslope0 spin0 0 0
vslope1 spin1 0 {vdig}
vslope2 spin2 0 0
rslope0 spin0 slope0 1k
rslope1 spin1 slope1 1k
rslope2 spin2 slope2 1k

xdut vdd 0 trim0 trim1 trim2 trim3 trim4 slope0 slope1 slope2 vref mambra

.option method=gear reltol=1e-4

.control
op
let started = v(vref)
set started_v = $&started
ac dec 20 10 10meg

* response for the datasheet curves, in the run folder
set filetype=ascii
write psrr.raw v(vref)

meas ac gain_1k find vdb(vref) at=1k
meas ac gain_100k find vdb(vref) at=100k
meas ac gain_1m find vdb(vref) at=1meg
let psrr_1k_db = -gain_1k
let psrr_100k_db = -gain_100k
let psrr_1m_db = -gain_1m

* worst rejection from 100 kHz to 10 MHz, and where it lies
let gain = vdb(vref)
let freq = real(frequency)
let count = length(freq)
let index = 0
let gain_worst = -1000
let f_worst = 0
while index < count
  if freq[index] >= 100e3
    if freq[index] <= 10e6
      if gain[index] > gain_worst
        let gain_worst = gain[index]
        let f_worst = freq[index]
      end
    end
  end
  let index = index + 1
end
let psrr_min_db = -gain_worst
let psrr_min_khz = f_worst / 1000

* A core that has not started rejects everything, so report zero rejection.
if $started_v < 0.5
  let psrr_1k_db = 0
  let psrr_100k_db = 0
  let psrr_1m_db = 0
  let psrr_min_db = 0
end

echo "psrr_1k_db = $&psrr_1k_db"
echo "psrr_100k_db = $&psrr_100k_db"
echo "psrr_1m_db = $&psrr_1m_db"
echo "psrr_min_db = $&psrr_min_db"
echo "psrr_min_khz = $&psrr_min_khz"
.endc
.end
