Design review
=============

The plan was reviewed in two rounds before the circuits were built. The first
round's ten findings (DR-1 to DR-10) and the runs that answer them are in
``doc/review.md``. The second round found the four cases below by reading the
plan. Each was checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1. A low-current diode mirror (2.5 uA reference, gain 10 to 16) after
       the exponential pair is nearly off in the tails of a 4 ns Gaussian, so the
       output turns on late and off slowly (about 8% RMS envelope error).
     - high
     - The pair's sources are isolated from the triodes by flipped-voltage
       followers, so the pair's own current no longer flows in the signal triode.
       The reference current is raised to 30 uA and the pair drives the rsil load
       directly, without a mirror.
     - pulse_4ns (env_err_pct), with the core's bandwidth in doc/failures.md
   * - R2-2. HOLD only keeps EN high, so POL stays at its reset value and the
       feedthrough bench measures POL 0 twice. Leak terms that reverse with POL can
       cancel in one state and add in the other.
     - high
     - A HOLD accepted with EN low sets POL from DATA before EN opens. The
       feedthrough bench checks the POL level in each HOLD window and fails when it
       is wrong.
     - tests/rtl/seq_tb.sv (HOLD case), feedthrough bench (POL check)
   * - R2-3. A held strobe samples DATA and RANGE when it fires, not when it
       arrived, so it can be sent with the wrong data bit.
     - high
     - DATA and RANGE are stored with every accepted strobe, including the held
       one, and used when it fires.
     - tests/rtl/seq_tb.sv, sequence bench (DATA and RANGE change right after the
       held strobe)
   * - R2-4. A 1 us supply ramp injects enough current through parasitic
       capacitance to start a PTAT cell whose start-up circuit does not work; a slow
       supply or a cell stuck at zero current would go unnoticed.
     - medium
     - The PTAT start-up device senses the cell's gate line and pulls the mirror
       on while the cell is off, independent of the supply's slope.
     - rows ptat_startup_slow (1 ms ramp) and ptat_startup_forced (release from
       a forced zero-current state), at every corner
