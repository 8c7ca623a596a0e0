Second review of the plan: cases and what answers them
=======================================================

Three cases from a second reading of the plan (``architecture.md``) and the specification, found by reading
alone; nothing was simulated by that reading. Each is entered here in the project's own words, with the change
that answers it and the run that shows it. Figures named below come from the runs the table names.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Case
     - What could pass unseen
     - What the project does about it
     - Shown by
   * - 1
     - A full-scale current of 0.6 mA, or outp and outn swapped, passes every row: function, dnl and inl judge
       against the endpoint line through the measured codes 0 and 255, so a uniform scale or a sign flip stays
       invisible; settle and off_side_pct are ratios; glitch, wake and power get easier with less current.
     - The function bench prints ``fs_swing_v`` (signed v(outp)-v(outn) at code 255 less at code 0) and
       ``i_fs_ma`` (the current through both loads at code 255, from the load resistors' own currents). Two
       project rows hold them: ``fs_swing`` at +0.76 to +0.84 V at tt (the load moves with the res corner, so the
       voltage is held where the load is nominal) and ``fs_current`` at 0.97 to 1.03 mA at every corner.
     - function bench, rows fs_swing and fs_current (signoff/finestep.toml)
   * - 2
     - The post-wake step to code 255 came after the 1 us that the final mid-code level needs, so a swing replica
       that took 600 ns to wake would pass both wake rows while a user's code 255 at 200 ns came out wrong.
     - The wake bench runs twice from power-down: the first run holds mid-code for the final level and wake_ns;
       the second puts code 255 on the outputs at the first update edge after 200 ns from en (220 ns) and judges
       ``post_wake_error_lsb`` at the end of that period against the settled code-255 level of the same run.
     - wake bench, project row post_wake at every corner
   * - 3
     - A replica switch pair of one unit (0.42/0.15 um) has a threshold mismatch of about 55 mV a device by the
       kit's expression, which moves the replica's off-side share, and so every unary segment's, by large
       factors; a 32-unit segment with off share e loses 64e LSB, so dnl would fail in most samples.
     - The replica pair is built of unit fingers at the segments' current density: the on side 8 units, the off
       side 64 (it carries 8 times the share that it senses), on a replica source of 8 cascoded unit sources. By
       the kit's expression (evaluated in ``spice/fs_replica.spice``) the pair's threshold mismatch is 20.6 mV and,
       with the chain tail's, the swing error is about 25 mV a sigma: at 4 sigma the off share rises to about 0.75%
       and a unary segment loses 0.48 LSB, inside the 0.5 LSB bound (a hand estimate; the linearity rows run the
       kit's mismatch). The replicas draw about 0.61 mA together, against the plan's 0.25 mA, which is raised to
       suit; active power stays about 5 mW of the specification's 10 mW.
     - linearity rows dnl and inl (20 samples a corner); the sizing numbers in the replica's comments

Status at the last CI run (schematic figures, ``signoff run signoff/finestep.toml``):

- Case 1: fs_swing +0.798 V at tt; fs_current 1.000 / 0.987 / 1.013 mA (tt / slow / fast): both met. A planted
  slip of the same family (segment b1 given three unit sources, ``tests/faults/b1_three_units.patch``) is caught by
  the function row at every corner (0.88 to 0.95 LSB).
- Case 2: the bench now shows what the case predicted at one corner: post_wake 0.38 / 0.71 / 0.08 LSB, missed at
  slow. The replicas themselves are within 2% of their final vsw by 141 ns at slow; the remaining error is a slow
  creep of the on output after the step, not yet traced (``signoff/pending``, row post_wake).
- Case 3: dnl met at tt (0.34 LSB) and fast (0.39); missed at slow (0.52, 2 of 20 samples), where the cause found so
  far is headroom at the unit cascode, not the replica (``doc/failures.md``).
