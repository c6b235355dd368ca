lna noise figure at 2.44 GHz
.include spice/inductor.spice
.include spice/match.spice
.include benches/fixture.spice

* KLU breaks .noise, so the sparse solver is selected
.options sparse

vdd supply 0 {vdd}
venable drive 0 {vdd}
xfixture supply supply drive drive enable rfin rfout fixture

* source and load are noiseless, and the source's own noise enters nf_db at 290 K
vsource source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
rload rfout 0 50 noisy=0

.control
* the trailing 1 keeps each device's contribution for the post script
noise v(rfout) vsource lin 3 2.43g 2.45g 1
setplot noise1

* figures come from this run's vectors, with no meas that could keep an old value
if abs(frequency[1] - 2.44e9) > 1
  echo "error: the noise sweep misses 2.44 GHz"
  quit 1
end
let input_density = inoise_spectrum[1]^2
if input_density > 0
  let source_density = 4 * 1.380649e-23 * 290 * 50
  let nf_db = 10 * log10(1 + input_density / source_density)
  echo "nf_db = $&nf_db"
  set wr_vecnames
  set wr_singlescale
  set numdgt=12
  wrdata noise_contributions.txt all
else
  echo "error: the input-referred noise is not a positive number"
  quit 1
end
.endc
.end
