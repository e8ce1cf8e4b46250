* ============================================================================
* noise.sp  -  output noise density at 1 MHz
* ============================================================================
.param vin_ac=0 vref_ac=1 vin_start=1
.include fixture.inc
.include static_logic.inc
RSNS   VOUT   SENSE  0.1

.control
set num_threads=1
noise v(vout) VREFS lin 1 1meg 1meg
setplot noise1
let vn = onoise_spectrum * 1e9
echo "vn_nv = $&vn"

* Spectrum for the datasheet, after the figure. The one-point run above
* leaves no integrated plot, so this sweep's spectrum is noise2.
noise v(vout) VREFS dec 10 1k 100meg
setplot noise2
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum
.endc
.end
