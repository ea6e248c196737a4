Conversion Bench and Sequencer
==============================

1 Design
--------

The conv bench runs three complete converters side by side in one transient,
at 0.25, 1 and 1.75 uA. Each starts from its own operating point at a
constant cell current, with C_CELL = 100 nF, and is driven by its own
instance of the sequencer. The three sequencers sit in one Verilog top
(benches/seq_x3.sv) because ngspice loads a single Icarus simulation per
process. The codes are read from DOUT after DONE, and the fractional counts
from the time at which VOUT returns to its level at the end of reset,
counted from the clock edge that starts DEINT.

2 Failures Met
--------------

2.1 One Icarus simulation per process
   A second d_cosim instance, or a ``reset`` followed by another ``tran``,
   reports that the VVP simulation has already run and leaves the outputs
   unconnected. The three conversions therefore run in parallel under one
   Verilog top instead of in sequence.

2.2 Output redirect in the control block
   A ``>`` inside a ``let`` line of a ``.control`` block is taken as an
   output redirect and voids the run. The comparison uses ``gt``.

2.3 A logic reset pulse moved the cell
   The first sequencer closed the precharge switch for as long as RST_N was
   low, so the 50 ns reset that starts each conversion bench connected a
   charged cell to VWE. The cell and the VWE pin exchanged charge, SENSE in
   the input moved by 10 to 40 uV, and because the input hands charge back
   through 5 kOhm x C_CELL (0.5 ms at 100 nF), ICELL stayed 0.3 to 2 % low
   for the whole conversion. Codes read 127 and 222 or 223 instead of 128
   and 224 at tt. A decoupling capacitor on VWE only moved the error, since
   the two capacitances then share the charge. The precharge switch now
   closes only after RST_N has been low for 32 clock periods, so a short
   logic reset leaves the cell alone. A deliberate precharge holds RST_N low
   for the time given in the rgc notes plus those 32 periods.

2.4 The fractional count read the OTA's offset
   The fractional count first ran to VOUT crossing VCM. Once the comparator
   auto-zeroes on VOUT during reset, it decides when VOUT returns to its
   reset level, which sits one OTA offset above VCM. At fast_hot that offset
   is +0.77 to +0.92 mV with nominal devices, 0.45 period of the 1.79 mV
   that VOUT moves in a period, so the count at 1 uA read 127.60 against
   127.88 at the true balance point, and 0.25 uA read 31.80 with a code of
   33 (a diagnostic copy of conv at fast_hot). The count now runs to VOUT's
   level 2 ns before RST_INT opens, the level that the comparator stores;
   the gain error, a difference of two counts, is the same either way.
