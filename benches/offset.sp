nerve-split offset bench, sense amplifier trip point in place
* ---------------------------------------------------------------------------
* benches/offset.sp  sense amplifier trip point in the column
* ---------------------------------------------------------------------------

VDD vdd 0 {vdd}

* ---------------------------------------------------------------- read
* The replica bitline is precharged at the operating point and released
* before RDWL rises, as in a read. The column's own precharge stays off, so
* the bitlines sit at their sources' levels from the start.
VRPC rpch_in  0 pwl(0 0  0.05n 0  0.2n {vdd})
VRDW rdwl_in  0 pwl(0 0  0.2n 0  0.35n {vdd})
RRPC rpch_in  rpchb 1k
RRDW rdwl_in  rdwl  1k
XREP rdwl rpchb sae vdd 0 ns_replica

* Bitlines through a cell's output impedance, about 10 kOhm at 20 uA
VBT bt_in 0 {vdd - 0.075}
VBB bb_in 0 {vdd - 0.075}
RBT bt_in blt 10k
RBB bb_in blb 10k

* ---------------------------------------------------------------- column
XCOL blt blb blr
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 vdd sae outt outb vdd 0 ns_column
RBLR vdd blr 1k
COUTT outt 0 3f
COUTB outb 0 3f

* Seven more sense amplifiers on SAE, each deciding a fixed 50 mV near a
* read '1'
VLT lt 0 {vdd - 0.05}
VLB lb 0 {vdd - 0.1}
XSL1 lt lb sae lo1 lb1 vdd 0 ns_sense
XSL2 lt lb sae lo2 lb2 vdd 0 ns_sense
XSL3 lt lb sae lo3 lb3 vdd 0 ns_sense
XSL4 lt lb sae lo4 lb4 vdd 0 ns_sense
XSL5 lt lb sae lo5 lb5 vdd 0 ns_sense
XSL6 lt lb sae lo6 lb6 vdd 0 ns_sense
XSL7 lt lb sae lo7 lb7 vdd 0 ns_sense
XWSA sae 0 cparasitic c=39.5f $ seven columns' SAE wiring, 5.64 fF each in the extracted column

.save v(vdd) v(sae) v(outt) v(outb)

* ---------------------------------------------------------------- search
* One transient finds SAE; each later one tests one differential, and the
* trip point is bisected to 0.2 mV inside +-200 mV. The common modes are
* those at SAE in the bitline bench at typical: a read '0' leaves the
* inputs 256 mV below the supply on average, a read '1' 75 mV. Only the
* sources are altered, so the sample's mismatch stays. Next to the trip point the latch may still be
* deciding at the end, and its sign stands.
.control
set num_threads=1
tran 5p 6n 0 20p
let supply = v(vdd)[0]
let half = supply / 2
meas tran t_sae when v(sae)=$&half rise=1
set stop = "$&t_sae"
set level = "$&supply"
destroy all
setplot const
let supply = $level
let stop = $stop + 0.6e-9
let failed = 0
let trip = vector(2)
let index = 0
while index < 2
  if index = 0
    let common = supply - 0.256
  else
    let common = supply - 0.075
  end

  let low = -0.2
  let high = 0.2

  * Bisection: OUTT falls when BLT is the higher input
  let step = 0
  while step < 11
    let middle = (low + high) / 2
    let top = common + middle / 2
    let bottom = common - middle / 2
    alter vbt dc = $&top
    alter vbb dc = $&bottom
    tran 5p $&stop 0 20p
    let gap = v(outb)[length(v(outb)) - 1] - v(outt)[length(v(outt)) - 1]
    set gapv = "$&gap"
    destroy all
    setplot const
    if $gapv > 0
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  if high - low > 0.399 or abs(low + high) > 0.399
    echo "Error: the trip point lies outside +-200 mV"
    let failed = 1
  end
  let trip[index] = (low + high) / 2 * 1000
  let index = index + 1
end

if failed = 0
  let offset0_mv = trip[0]
  let offset1_mv = trip[1]
  print offset0_mv offset1_mv
end
.endc

.end
