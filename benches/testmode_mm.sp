testmode_mm mirror ratio in test mode, one mismatch sample
* ============================================================================
* testmode_mm.sp   test-mode ratio of a mismatched sample
* ============================================================================

.param mc_mm_switch = 1

.include $ROOT/benches/testmode.inc
.end
