* ============================================================================
* psrr.sp  -  rejection of the supply at 1 MHz
* ============================================================================
.param vin_ac=1 vref_ac=0 vin_start=1
.include fixture.inc
.include static_logic.inc
RSNS   VOUT   SENSE  0.1

.control
set num_threads=1
ac dec 20 10k 100meg
let rej = db(v(vin) / v(vout))
meas ac psrr_db find rej at=1meg
meas ac psrr_10k_db find rej at=10k
meas ac psrr_min_db min rej from=10k to=100meg
set wr_singlescale
set wr_vecnames
wrdata psrr.dat rej
.endc
.end
