testmode mirror ratio in test mode
* ============================================================================
* testmode.sp   DC mirror ratio, then one test-mode conversion
* ============================================================================

.include $ROOT/benches/testmode.inc
.end
