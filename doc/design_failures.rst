Design failures
===============

Each note is a failure met while building the pixel, with its cause and the fix that went in.
Runs are ``signoff sim`` on the schematic unless a note says otherwise. The notes under "Second
pass" come from closing the first cut's review (R12 to R21) and from drawing the core.

Threshold range narrower than planned, first pair sizing
   The first pair (unequal widths in different bins) moved about 300 mV between ss_cold and
   ff_hot at code 0. The cause was the narrow-width and bin terms of the lvt model, which do not
   cancel between devices of different width. Both devices are now built from one unit
   (pfet_01v8_lvt 0.5/0.6), with M_D three units and M_F two.

Code 0 never tripped at ss_cold
   With the comparator sink one NMOS 8.75 times wider than the bias diode, I_L was 23 % high at
   ss_cold and exceeded I_0, so the threshold at code 0 was infinite. The sink is now ten copies
   of the diode unit.

Thresholds 100 to 160 mV above the pair's own trip point
   A skewed inverter as first stage trips where M_D has left saturation (``pre`` is only about
   0.55 V at the trip at ff_hot). The first stage is now an lvt NMOS against a current source,
   which trips near its V_T. Measured range after the change: 313 to 376 mV at code 0 and 8 to
   24 mV at code 31 over the four corners (``trim``).

Static power over 15 uW
   With a 143 nA DAC unit the pixel drew about 8.7 uA at the trim code. The reference diode is
   now nine units (111 nA each), which gave 11.3 uW at tt (``pixel``).

Detection delay 1.17 ns at tt
   The detector at L 1.1 could not charge the sense node fast enough. The pair now uses L 0.6,
   with I_L and I_0 moved to keep the range: 1.06 ns at ss_hot and 0.83 ns at tt at 0.6 V excess.

SAR cleared a bit it should have kept
   With a 0.22 uA pull-up on the first stage, ``det`` took about 85 ns to fall after a code
   change, and a photon during calibration then held it high over both samples of a step
   (code 7 in place of 10 at tt). The pull-up is now 0.44 uA with a wider lvt NMOS, so the trip
   stays low, and the calibration switch is 46 to 86 kOhm so the anode recovers from a passive
   avalanche within a cycle.

Hold-off 1.5 to 3 ns shorter in the pixel than on its own bench
   The hold-off line was fed at 0.34 uA a unit instead of 0.25, because the L 1 NMOS diode is
   weaker than its drawn length says. The feeder is now L 2.8 (0.24 uA). The comparator's pull-up
   was also moved off the hold-off line, because ``x`` swings at every detection.

Reset took 22 ns at ss_cold
   The pre-bias restore pulse ended while the anode was still falling, so ``pre`` was left about
   0.37 V low and its refill lifted the anode to 120 mV after ``rst``. A stronger restore
   transistor fixed ss_cold but left ``pre`` too high at ff_hot, where the pixel then fired again
   by itself after every reset. The fix is a reset switch twice as wide, so the anode is down
   while ``pre`` is still held, and a keeper of about 100 uS (L 1.2) that absorbs the remaining
   refill. A 150 uS keeper (L 0.8) also worked but cost 50 ps of detection delay at ss_hot. The rst one-shot was lengthened to 2.6 ns at ff_hot (5.3 ns at ss_hot) so that ``pre``
   is back near rest when ``rst`` falls. The margin there is still thin: in the ff_hot run at
   1.2 V excess ``pre`` is about 50 mV above rest when ``rst`` falls, the sense node peaks at
   0.26 V just under the first stage's trip, and the anode is kicked to -37 mV by the reset
   gate. ``det`` stays low, but this is the first place to look at the crossing corners.
   The hold-off bench's events were moved later so that the longer calibration pulse is not
   taken for the first event's ``rst``.

Mismatch: the trim misses on 9 of 20 samples
   Twenty mismatch samples at tt (``signoff run``) gave no threshold on 9 samples, because code 0
   never tripped, and one more reached only 98.5 mV at code 0. The top of the range relies on
   I_0 being only a little above I_L at the trip, but a 16-seed operating-point run put the
   spread of I_L at 0.55 uA. The unit PMOS (0.5/2 at 111 nA) works in moderate inversion at
   about 20 % current mismatch, and the I_L path went through four units and one small NMOS
   diode. Three attempts are recorded, and the committed design is the first:

   1. The committed design: 10 of 20 samples trim to 151.5 to 159.5 mV, the rest fail as above.
   2. Eight feeder units, an NMOS diode of 2/8 and a sink of 9.4/8, 41 offset units and binary
      cells at L 2.4. The I_0 - I_L spread fell to 0.09 uA and all 20 samples trimmed to 150.6 to
      162.0 mV, with every range row met at the four corners. The pair start-up then took 593 ns
      (limit 300 ns), because the long sink puts about 0.5 pF on the NMOS line, and in the whole
      pixel the hold-off grew to 11.6 to 14.1 ns and the 0.6 V runs lost detections after ready.
   3. The same at L 4 for the NMOS pair: start-up 341 ns, and the balance of I_0 and I_L moved
      with the corner, so code 0 no longer tripped at ss_cold and ss_hot.

   A fix needs the offset current and I_L to come from one well-matched pair of mirrors whose
   gate load stays off the reference lines, or a range that does not rest on I_0 - I_L near
   zero. The fourth attempt, below, met the row.

Second pass
-----------

Trim at code 31 at fs 1.98 V 125 C (R14)
   With the pair's well tied to ``pre``, a hot lvt PMOS needs only about 0.3 V of V_SG to carry
   I_L, while the first stage trips the sense node at 0.42 V. M_D then worked in triode with
   0.12 V across it, and the whole threshold curve moved up by about 170 mV: the search ended at
   code 31 at fs hot and at code 5 at sf 1.62 V -40 C. The well is now tied to vdd. Both devices
   still share source and body, so their V_T still cancel, and the body effect lifts ``pre`` by
   0.1 to 0.15 V. The trimmed code then moved to 8 to 15 over the four corners and four
   crossings (``trim``, ``--samples 0``).

Mismatch, fourth attempt (R13)
   The I_L sink moved into ``bias_dac`` with a mirror of one NMOS unit (nfet_01v8 0.5/4): two
   diode units fed by ten PMOS units, eight sink units, one unit for the hold-off line. I_0 is
   now 36 units, below I_L, so the lowest codes never trip and the trimmed code sits near the
   middle of the range. 20 samples at tt trimmed to 151 to 165 mV at codes 5 to 15.

Pair start-up 305 ns at ss_cold
   The first version of that mirror fed its diode with eight PMOS units (0.89 uA) into about
   0.2 pF of NMOS gate. Ten feeder units and a sink of eight (ratio 4) gave 278 ns.

Reset 11.6 ns at ss_cold after the well change
   With the well on vdd, ``pre`` rests about 0.1 V higher and no longer carries the well
   capacitance, and the old restore pulse (W 1, about 0.5 ns) left it 0.57 V low after the anode
   fell. Its refill through I_T lifted the floating anode to 55 mV. The restore PMOS is now W 2,
   its pulse about 0.85 to 1.3 ns, and ``rst`` about 4.6 to 7.5 ns long, so ``pre`` is pulled
   above rest and relaxes through the pair while the anode is still held (0.37 ns at ss_cold).

Hold-off 6.7 ns at tt
   The new hold-off feeder carries 0.28 uA a unit instead of 0.24, and the shortest event at tt
   read 6.69 ns. The ramp's MOS capacitor went from W 1 to W 1.4 (9.1 ns at tt in the pixel).

First DAC layout unusable
   The first common-centroid DAC (interleaved units, five metal2 tracks in every row) passed DRC
   and LVS, but its extracted wiring put 67 fF on ``pre``, 122 fF on ``iref`` and 68 fF on
   ``vbn``. In the pixel at ss_hot the detection delay went from 0.98 to 2.23 ns (1.77 ns with
   only the DAC drawn, 1.38 ns with 69 fF added to ``pre`` on the schematic), the calibration
   settled at code 7 (231 mV), and the pair start-up at ss_cold went to 439 ns. The DAC units
   went from L 2 to L 1, which halves the gate load on ``iref`` (start-up 167 ns on the
   schematic at ss_cold, for a code spread of 3.8 in place of 3.0 over 20 samples), and the array
   was redrawn with ``pre`` in a compact core.

Comparator slower drawn than on the schematic
   The first comparator layout carried 2.4 fF of wiring on ``x``, and its own bench was 25 to
   32 % slower than the schematic. With the layout of the pair also adding about 0.1 ns, the
   extracted delay budget at ss_hot was gone. The output NOR's PMOS went from W 1 to W 2 (50 ps
   at ss_hot) and the comparator was redrawn around a short ``x``.

Code 31 at 79 mV at fs 1.62 V 125 C (fresh review, C1)
   At low supply the body effect is smaller, ``pre`` sits at 0.62 V at the trip, and M_D was again
   near triode with 0.18 V across it. The first stage's pull-up went from four units to two
   (0.22 uA), which lowers the sense-node trip: 48.8 mV at code 31 and 201 mV across M_D there.
   A wider first-stage NMOS (W 3) also lowered the trip but cost 25 ps of delay at ss_hot.

Hold-off 11.4 ns at fs 1.98 V 125 C (crossing)
   The threshold inverter of the ramp trips near half the supply, 1.0 V at 1.98 V against 0.72 V
   at sf 1.62 V -40 C, and the slow PMOS units lose current as the ramp rises. The hold-off bench
   read 11.44 ns and the pixel 11.57 ns there. The ramp capacitor went from W 1.4 to W 1, which
   scales every corner by about 0.9: the crossings now read 6.8 to 10.3 ns on the hold-off bench
   and 6.8 to 10.5 ns in the pixel (``doc/crossings.rst``). The spread over the crossings, about
   1.5 to 1, is left as it is.

Detection delay over 1.2 ns at three crossings (extracted)
   The first crossing run on the extracted blocks gave 1.229 ns at fs 1.98 V 125 C, 1.529 ns at
   fs 1.62 V 125 C and 1.369 ns at ss 1.62 V 125 C with resistors and capacitors low, against
   1.118 ns at ss_hot. At the slow-PMOS corners the detector's current discharges ``pre`` and,
   through C_c, pulls the still floating anode back down from about 0.46 V before the first stage
   has switched, and the output NOR's PMOS is slow. With the capacitors low, C_c is 11.5 % smaller
   and less of the anode step reaches ``pre``. Three attempts, on the schematic at the crossing:

   1. NOR PMOS W 3 in place of W 2: 0.926 ns against 0.886 ns, no gain.
   2. C_c 10 x 10 um in place of 8.5 x 8.5: 0.840 ns, but the re-arm margin at ff_hot fell from 87
      to 51 mV, because the larger ``pre`` node relaxes more slowly after the restore pulse.
   3. C_c 12 x 12 um: 0.798 ns, but ``pre`` was 170 mV above rest when ``rst`` fell at ff_hot,
      the re-arm margin went negative and the reset took 9 ns.

   The delay is bound to the re-arm through C_c: a larger C_c needs a restore of ``pre`` that does
   not rely on the pair relaxing it. The design stays at 8.5 x 8.5 um, and the crossing misses
   stand in ``signoff/pending``.

   The model bench, run later at the three crossings (``signoff sim
   signoff/crossings/thoquen_crossings.toml model``), gives 1.179 ns at fs 1.62 V 125 C, 1.169 ns
   at ss 1.62 V 125 C with the capacitors low and 1.122 ns at fs 1.98 V 125 C for one photon in the
   whole pixel at the code of its own search (16 at fs 1.62 V 125 C, 151.9 mV). The pixel bench's
   engine chose code 15 there, whose threshold is one step (8.7 mV) higher, and every event then
   took 1.529 ns. The delay is that steep in the code because the anode only reaches about 0.46 V:
   the keeper (about 70 uS there) and the detector's pull on ``pre`` through C_c take current from
   the avalanche, and the anode sags before the first stage trips. A keeper that is weak while the
   pixel is armed and strong only while ``pre`` refills after reset would raise that overdrive. It
   changes the reset block and its layout, and it would need a fresh review first.

Re-arm margin 40 mV at ff 1.98 V 125 C with resistors and capacitors high (crossing)
   With C_c 11.5 % larger, ``pre`` relaxes more slowly after the restore pulse, and the sense
   node came within 40 mV of the first stage's trip after ``rst`` fell (project row at least
   50 mV). No photon was missed or counted twice there. It stands in ``signoff/pending`` with the
   delay misses, since both come from the same restore.

Detection path at fs_hot
------------------------

Pixel bench delay 0.15 ns long at fs_hot, from the SPAD model and the time step
   The SPAD model's latch state had a 5 ps time constant. With the pixel bench's 1 ns maximum step
   the avalanche ended at 0.46 to 0.47 V on the anode instead of 0.5 V, and the whole pixel read
   1.66 ns at fs_hot against 1.29 ns for the same code with a 2 ps step (one-photon decks on the
   extracted blocks). The "anode only reaches about 0.46 V" of the crossing note above was this
   artefact, not the keeper. The latch state now has 50 ps, which gives the same delay within
   2 ps at steps of 2 ps and 0.1 ns, and the pixel bench holds its step under 0.1 ns over every
   event after the trim.

A weaker keeper gains little
   With the keeper at L 4, 8 and 20 in place of 1.2 the fs_hot delay fell by only 0.01 to 0.03 ns
   (one-photon decks, extracted blocks). The anode stops at the latching level, 0.5 V, whatever
   the keeper, and the time goes into the sense node, not the anode. The keeper was left as it is.

First stage at fs_hot
   At fs_hot the lvt NMOS of the first stage passes 0.26 uA at 0.40 V and 7.5 uA at 0.60 V, so
   ``x`` starts to fall only when the sense node reaches about 0.55 V, while ``pre`` peaks at only
   0.83 V and M_D nears triode. A buffered ``x`` (two inverters before the NOR), a wider or
   narrower first-stage NMOS, and a capacitive feedback from ``det`` or from an inverted ``x`` onto
   the sense node (1 and 2 fF) were each 0.02 to 0.2 ns slower at the trimmed code. The delay was
   taken from the pair instead: more detector units and a larger C_c.

Six detector units broke the range and the headroom
   M_D at six units and C_c 12 x 12 um reached 1.01 ns at fs_hot, but the trim bench gave 219 to
   233 mV at the first code that trips at tt and ss_cold (row at least 240 mV), the trimmed
   threshold came within 9 mV of 185 mV, and the detector headroom at fs_hot was 131 mV (row at
   least 150 mV). Five units gave 249 mV and 158 mV, too close. Four units with I_L at 9 sink
   units keep 276 mV and 181 mV, for about 0.03 ns more delay than six.

Self-triggering at ff_hot with the larger C_c and the old rst
   With C_c at 12 x 12 um and rst at 4.6 ns, ``pre`` was 170 mV above rest when ``rst`` fell at
   ff_hot, the sense node stayed above the first stage's trip, and the pixel fired 110 times with
   no photon (schematic). ``pre`` relaxes through the pair with a time constant of about 3 ns, so
   rst now lasts about 10 ns at ff_hot, which leaves ``pre`` about 70 mV above rest when ``rst``
   falls and 77.7 mV of re-arm margin at ff_hot (``signoff run``, extracted blocks).

Long rst one-shot did not recover in time
   The first longer rst came from all three stages of the one-shot at L 12. The chain then took
   two slow stages to recover after the ramp was cleared, and in the hold-off bench a second event
   7 ns after re-arm at ss_hot got no rst at all. Only the middle stage is slow now, with about
   40 fF of gate on its output, and the chain recovers within a nanosecond.

Re-arm photons slow at ss_cold
   The first run with photons 3, 10 and 30 ns after ``rst`` falls gave 1.256 ns at ss_cold for the
   photon at 3 ns (0.90 ns for the others). The restore pulse had not lifted the larger ``pre``
   node above rest there (``pre`` 127 mV below rest when ``rst`` fell), so the threshold was high
   while ``pre`` refilled. The restore pulse went from about 1.3 to about 1.9 ns at ss_cold (``pre`` then 9 mV below rest). A
   pulse of 2.3 ns fixed ss_cold too, but the longer crowbar through M_F took the event energy at
   ff_hot to 3.14 pJ (project row at most 3 pJ), so the pulse and C_c (13 x 13 um in place of 14)
   were both trimmed back.

Re-arm within 3 ns
------------------

The notes below ran on an exploration deck that is not committed: the whole pixel with its code
fixed at the engine's code for the corner, ``cal`` falling at 0.4 us and one or two photons at
1.8 and 1.9 us, through ``signoff sim`` with the layout keys of the pair, reset and quench blocks
removed. They were the three recorded attempts at a restore of ``pre`` that does not wait for
the pair.

Attempt 1, restore by a subtracting current mirror
   One to four extra pair units sensed ``pre`` during the late part of ``rst``, a bias current
   ratioed to I_T was subtracted at their drain, and an NMOS mirror of up to 30 times pulled
   ``pre`` down to just under its rest. Near its floor the mirror carries almost no current, so
   its gate node lags by nanoseconds: ``pre`` undershot by 103 to 296 mV at tt, ss_hot and
   ff_hot, or did not reach its floor before ``rst`` fell (``rst`` 2.7 to 5.4 ns). Dropped.

Attempt 2, the same mirror with standing currents
   A standing current in the mirror and a matching current into ``pre`` kept the mirror fast,
   but the two standing sources were of different lengths, and their ratio moved the floor to
   148 mV above rest at fs_hot. The restore window also outlasted ``rst`` by 0.2 ns, which
   pulled the released anode to -0.12 V. Dropped.

Attempt 3, C_c floating on its anode side
   An NMOS switch S between the anode and the bottom plate of C_c opens on ``det`` and closes
   late in ``rst``, so ``pre`` never sees the quench swing or the anode's fall and relaxes with
   about 60 fF in place of 385 fF. The first version landed ``pre`` 49 to 67 mV under rest at
   five corners, and a photon 1 ns after re-arm took 1.52 ns at fs_hot. This is the design that
   went in, after the fixes below.

Calibration trimmed to 210 mV with S switching on det
   In the whole pixel at tt the engine's code gave a 210 mV threshold on the copy pixel. Each
   toggle of ``det`` in the search opened S and kicked ``pre`` through S and the compensation
   capacitor, so the comparator trimmed to a hysteresis. ``det`` now opens S only while ``cal``
   is low. The fresh reviewer found the same case (G1).

Pull-up of pre during the quench kicked the DAC's reference line
   With ``pre`` held at vdd through each hold-off, the DAC cells' drain overlap moved the ``iref``
   line 48 mV up during the hold-off and 16 mV down after it, and the line then took more than
   30 ns to recover. ``pre`` stood about 10 mV above rest for that time and the sense node 40 mV
   above its rest at ff_hot (re-arm margin -20.7 mV with ``pre`` landing 42 mV high). With S open
   the anode is at vdd, M_F is off, and the pair's own excess current keeps the sense node high,
   so the pull-up device was removed from ``bias_pair``. ``pre`` now rises only by the detection
   swing.

Landing of pre moved with the corner
   With a switch window of one slow inverter (L 0.6) S closed 0.25 ns into ``rst`` at ff_hot,
   before ``pre`` had relaxed, and closed late at ss_cold: ``pre`` landed from 48 mV low
   (ss_cold) to 10 mV high (ff_hot). A window from a longer gate (L 1.8) with a sharpened edge
   halves that spread. A proportional compensation (a capacitor whose far plate followed the
   anode) only diluted the stored error, because the error sits on ``ccb`` itself.

Compensation capacitor slowed detection
   A compensation capacitor on ``ccb`` driven from a buffer of S's gate loaded the anode while
   armed: 30 ps more delay at fs_hot for 16 fF. Its far plate is now precharged to vdd only after
   S closes in ``rst`` and then floats, and the delay cost is under 5 ps.

Compensation kick moved to the start of rst
   The pull of kb when S opens drives ``ccb`` to about -0.55 V at tt and ff_hot (0.6 V excess)
   and pulls ``pre`` down with it, because ``pre`` floats while the anode is high. S's gate is at
   0 V, so S then conducts from the anode into ``ccb`` for part of the hold-off, and its ``ccb``
   junction is forward biased (design review D1). kb's pull-down was put behind ``rst`` (two NMOS
   in series, gates ``rst`` and ``open``) so that the kick would land while M_F holds ``pre``. It
   did not: at the start of ``rst`` the anode is still high and ``pre`` still floats, so ``ccb``
   reached -0.6 V there instead, and ``pre`` was still 0.4 to 0.5 V under rest when S closed. The
   photon 1 ns after re-arm took 1.13 ns at ss_cold against 0.97 ns. Reverted. Run: the whole
   pixel at tt, ss_cold and ff_hot, both excess biases, drawn blocks extracted, with ``ccb``,
   ``open_b`` and ``kb`` saved.

Clamp of pre out of reach for a static device
   A static clamp, a PMOS from ``pre`` to ground with its gate at a reference that tracks V_T, must
   stay off up to the 0.6 V-excess swing of ``pre`` (rest plus 0.47 V) and sink about 250 uA by the
   supply plus 0.1 V. At ss_cold ``pre`` rests at 0.91 V (whole pixel run above), so the two
   levels are only 0.34 V apart at 1.62 V. By hand, below threshold at -40 C the device gains a
   decade every 60 to 65 mV, so going from an off current of 10 nA to the onset of strong
   inversion takes about 0.2 V, and 250 uA then needs about 0.2 V of overdrive and a width of 20
   um or more at minimum length, some 10 fF on ``pre`` against its 6 fF allowance. No size meets
   both ends at the cold low-supply corners, so no clamp was drawn. S removes the cause instead:
   the current through C_c stops when S opens, and ``pre`` peaks 0.08 V under the supply at worst
   (ss_cold, 1.2 V excess).

Crossings at all twenty corners
-------------------------------

Highest threshold 233.5 mV at ff 1.98 V -40 C
   At the cold corners the first code that trips sits nearly a full step (111 nA) past the point
   where I_T equals I_L, so the follower is weakly inverted there and the threshold at that code is
   217 to 236 mV at the eight tt, ss, ff and sf cold corners, against 374 mV at 20 nA past the
   trip. The top therefore depends on where I_T - I_L falls within a step, about 40 mV a code. The
   three attempts ran on the schematic with the trim bench:

   1. Ten sink units (I_L 5.5 uA) and 44 offset units to keep the trimmed code: 239.7 mV at
      ff 1.98 V -40 C, and the bottom of the range up 8 mV at fs_hot (51.5 mV). Missed.
   2. 37 offset units and a trim stack (one unit in series with five in parallel) that moves the
      cold corners' first code away from a full step: 245.2 mV there, but the pair start-up at sf
      1.98 V -40 C went from 255.1 to 265.5 ns on the schematic. Dropped.
   3. Both: ten sink units, 42 offset units and a stack of one unit over six. Every trim row meets
      at the twenty corners and the five locked corners (range top 248.8 mV at worst, start-up at
      most 216.8 ns), but the bottom of the range reaches 58.2 mV at fs_hot against 60 mV, and in
      mismatch draws of the same family single samples topped out at 190 mV. The position within
      a step is random from die to die, so the top is not safe under mismatch. It also needs the
      DAC redrawn. Not taken.

   The top under mismatch needs a change of the pair or of the steps near the top of the range,
   which is left for the DAC redraw of the trim yield work. Runs: ``signoff sim`` of the crossing
   configuration, trim bench, ``--schematic``, in a separate checkout.

Pair start-up 314 ns at sf 1.98 V -40 C
   With the drawn blocks the start-up reads 314.2 ns there, against 255.1 ns on the schematic.
   Most of the difference is 22.4 fF of wiring from ``iref`` to vdd in the DAC's layout. The PMOS
   gates and that wiring drag ``iref`` up to 1.70 V during the 50 ns supply ramp, and only the
   1 uA reference then pulls it down to rest at 0.85 V (about 150 ns). ``vbn`` waits for it
   (about 60 ns more), and ``pre`` settles last (about 100 ns more), since C_c's charge must also
   leave through the bench's 50 kOhm anode path. The three attempts ran on the schematic, each
   with an estimate for the drawn wiring from an exploration deck that is not committed:

   1. Fifteen feeder units into a three-unit diode for the NMOS line: 273.0 ns on the schematic
      (about 334 ns drawn), since the extra units load ``iref``, and about 1 uW more at tt.
      Dropped.
   2. C_c back from 14 x 14 to 13 x 13 um: 177.2 ns (about 231 ns drawn), coupling ratio 0.952,
      but the detection delay at fs_hot rises by 11 ps on the schematic, about 1.19 ns drawn
      against 1.2 ns. Dropped.
   3. An 8 x 8 um MIM capacitor from ``iref`` to ground, which holds the line low through the
      ramp: 43.6 to 168.1 ns over the twenty corners on the schematic (about 218 ns worst drawn),
      with the trim, delay and power figures unchanged. It meets, but it ties the PMOS line to
      ground: at sf 1.98 V -40 C a 50 mV supply step in 0.5 ns moves the units' V_SG by 21 mV in
      place of 2 mV, and ``pre`` by 52 mV in place of 13 mV for about 20 ns. It also needs the
      DAC redrawn. Not taken here. The DAC redraw of the trim yield work takes it up together
      with keeping ``iref``'s wiring off vdd.

Calibration photon charge without a value at ff 1.98 V -40 C
   At 1.2 V excess the train's photon 1.07 ns before ``cal`` falls was still being quenched
   passively through the calibration switch when ``cal`` fell. Its avalanche carried on through
   the calibration-end pulse and was detected once after it, and the photon 2 ns after ``cal``
   falls then found the SPAD quenched, so the charge row had nothing to measure. An earlier
   reading took this for a latch at about 68 uA. The calibration photons do all quench passively
   there, and the switch carries 20 uA at 0.1 V under the excess (operating point at ff 1.98 V
   -40 C). The row now integrates the SPAD's charge from ``cal`` falling, which takes in an
   avalanche that the calibration-end pulse meets as well as the photon after it: 0.656 pC
   there, and the same figures as before wherever the photon after ``cal`` fired. A calibration
   switch of L 8 was tried first and changed nothing in this case, so it was not kept.

Trim and hold-off yield
-----------------------

Top of the range set by the first tripping step
   On 20 samples at tt the top read 221 to 512 mV with three samples under 240 mV, and 0.4 % of
   the model's samples ended outside 115 to 185 mV after trim. With two follower units the first
   code that trips can carry up to one whole DAC unit of excess current, at an inversion
   coefficient of about 0.55, where the threshold is only about 235 mV at tt, and a pair offset
   below zero takes it under 240 mV. Fix: four follower units, so that one unit of excess sits
   lower in inversion, and a poly resistor R_F (about 50 kOhm) between ``pre`` and the follower's
   sources, so the range gains about R_F (I_T - I_L) at its bottom instead of at its top. The top
   then read 276.4 to 447.2 mV on 20 samples at tt and 261.2 mV at worst over the twenty corners,
   with the drawn blocks. It is still only 243 to 253 mV at one whole unit of excess at the cold
   corners (B1 in the design review).

Other ways to the top of the range
   These ran on the schematic and the drawn blocks in a separate checkout, before R_F was chosen:

   - One follower and two detector units doubled the inversion per code and raised the top at tt
     from 276 to 341 mV, but the detector's lower gm cost 94 ps at fs_hot (0.954 to 1.048 ns for
     one photon on the schematic). Dropped.
   - Two and four units at L 1.2 gave 325 mV at tt, with 212 ps more delay at fs_hot and about
     10 fF more gate on ``pre``. Dropped.
   - R_F of 40 kOhm met every corner nominal, but the bottom at fs_hot reached 56.4 mV on 20
     samples. At 55 kOhm the re-arm margin at ff_hot fell from 118 to 92 mV. About 50 kOhm kept.
   - Three follower units left the top at 248 mV at ff 1.98 V -40 C. Four kept.
   - Thirty-nine offset units let one tt sample trip at code 0 with about two units of excess
     current (top 244.7 mV). Back to 38 units with R_F at about 50 kOhm.
   - Twenty feeders of two stacked units cut sigma(I_0 - I_L) from 0.267 to 0.176 uA over 100
     seeds, but the stack's ratio to a single unit moved with temperature, so the first tripping
     code went from 4.8 at ss_cold to 7.7 at fs_hot and the bottom at fs_hot rose to 78.8 mV on 20
     samples. Dropped.

Pair start-up with the gates dragged up by the supply
   The start-up kick (a 5 x 5 um MIM capacitor from vdd that turns on an NMOS pulling ``iref``
   down until ``vbn`` is up) replaces the 8 x 8 um capacitor from ``iref`` to ground of the third
   start-up attempt, which cost supply rejection, and the redrawn DAC keeps ``iref``'s wiring away
   from vdd. The pair start-up bench reads 156 to 220 ns at the five corners with the drawn
   blocks. The fresh reading found the kick too strong at ff 1.98 V 125 C (B2).

Hold-off spread from the trip inverter and the switched units
   The hold-off read 6.33 to 10.30 ns over the twenty corners and 0.685 ns rms over 20 samples at
   tt (schematic). The minimum inverter's trip moved with the NMOS and PMOS corners apart, the
   setting switches in the ramp path dumped the charge of their internal nodes into the ramp at
   its start, and four units of 0.28 uA charged only about 8 fF, most of it junctions. Fix: eight
   units chosen at their gates, a gate-oxide capacitor (about 10 fF of the ramp's 22 fF), and a small
   comparator against a reference from one more unit into a long lvt NMOS diode. The twenty corners
   now read 7.29 to 9.63 ns.

Hold-off attempts on the way to the comparator trip
   These ran on the schematic in a separate checkout:

   - An NMOS trip against 14 line units set the right level, but its current beyond the load grew
     only at gm times the slope, so ``ho_b`` fell 2 to 3 ns late when hot (6.75 to 10.37 ns).
     Replaced by a static reference diode and a pair comparator.
   - Setting switches at the units' sources left about 45 fF of gate-source charge on a disabled
     group, which drained into the ramp (0.04 V higher start at tt than at ss_cold). Replaced by
     selection at the gates.
   - A minimum clear device and a 0.3 ns release left the charge node at 0.66 V at release. A
     clear device of W 1 and a 0.5 ns release fixed it.
   - Low-threshold pass devices leaked about 26 nA into ``vbho`` at fs 125 C (ramp current down
     about 5 %), and a low-threshold snap device leaked into the ramp. Both are regular-threshold
     devices now.
   - A tail of W 2, or a mirror of L 0.5, starved the comparator at 1.62 V -40 C (1.6 to 3.2 ns
     to trip at sf and ss). A minimum tail and a mirror of L 0.35 fixed it.
   - A tail of L 0.5 cuts the comparator's current while the ramp runs from 40 to 56 uA to 22
     to 35 uA for about 0.05 ns more hold-off. It is not in this design: it came after the CI
     run, and the event energy at ff_hot (2.42 pJ in the pixel, limit 3 pJ) is the figure it
     would lower.

Hold-off sigma 0.39 ns with the new ramp
   Over 20 samples at tt the new hold-off reads 7.65 to 9.35 ns with a sigma of 0.392 ns (0.412 ns in
   ``signoff run`` once the DAC had its kick, which changes the draws), against
   0.35 ns. ``make mismatch`` over 16 seeds puts most of it in the ramp current (6.7 % rms at
   2.5 uA), ahead of the trip (20.8 mV rms of about 830 mV) and the ramp capacitance (0.6 %). The
   current still comes through the single NMOS unit ``xfh`` and the two-unit PMOS diode of the
   hold-off line, so the next attempt is more area in that line. Not yet tried.

Model and records
-----------------

Model delay 15 % short of the transistors at tt, first delay form
   The first delay model took the response after the threshold crossing as t_0 + sqrt(2 Q / (G S))
   for an anode slope S, fitted on ramps, and an anode capacitance measured at 1 MHz. It predicted
   0.73 ns against 0.86 ns at tt (model bench on the detection blocks alone). Two causes: at 1 MHz
   the follower holds ``pre`` still, so the whole of C_c loads the anode (208 fF in all), while on
   the avalanche's edge ``pre`` follows through C_c and the anode sees about 140 fF; and the
   avalanche's anode levels off near 0.5 V against the keeper, where a ramp keeps rising. The model
   now takes the anode's load at 1 GHz with the keeper's conductance, and collects the sense node's
   charge from a transfer capacitance and the pair's static excess current (``thoquen/model.py``).
   Agreement with the whole pixel after the change: 0.8 to 5.8 % over the four corners.

Model count 6 % above the transistors at 50 Mcps, dead time alone
   A dead time from onset to the SPAD's re-arming (8.9 ns at tt) gave 66 counts on the seeded
   train against 62 in the pixel. A photon that lands while ``rst`` is still high fires the SPAD,
   but the reset switch holds the anode down, so it is detected when ``rst`` falls and its own dead
   time starts there. The model now has that reset window (5.4 ns at tt), and gives 62.

Planted C_c fault disconnected the capacitor in its first version
   Shrinking the MIM cell in ``layout/bias_pair.tcl`` alone left the plate stubs short of the
   smaller plates, so the capacitor was open and the pixel never detected. The planted patch
   keeps the lower edge and the stubs on the plates, so LVS reports only the area (36 against
   72.25 um2), and the detection delay reaches 1.754 ns at ss_hot.

One avalanche during calibration
--------------------------------

A stale first sample let one avalanche clear a bit
   The engine decided each bit on the samples of ``det`` 100 and 200 ns after the trial code. A
   code step kicks the DAC's reference line by 90 to 140 mV (the gate charge of the cells it
   switches on) and the anode through C_c, so after the tripping code 16 ``det`` fell 101 ns later
   at tt and 122 ns later at ss_cold, and the first sample still read the old code's high. One
   photon 8 ns before the second sample then cleared bit 3 at step 1: code 7 at tt (279.6 mV),
   ss_cold (264.9 mV) and ff_hot (236.0 mV), against 115 to 185 mV (first version of the
   ``calphoton`` bench, six pixels, drawn blocks extracted). Without a photon the stale sample
   still moved the trim at ss_cold, to code 12 and 139.1 mV, where the static search gives 11.
   Fix: the decision takes the samples at 200 and 300 ns, the second of them straight from the
   synchroniser's first flop, which has a whole period to settle. The step and the start-up are
   unchanged. The same six-pixel bench with the new samples then ended every pixel on the
   photon-free pixel's code at tt, ss_cold, ff_hot and fs_hot, at 0.6 and 1.2 V excess.

The Icarus bench could not see it
   Its behavioural pixel let ``det`` follow a code change after 60 ns and held it 30 ns a photon,
   shorter than the transistors. It now uses 150 and 90 ns (the longest settling and hold away
   from a tie were 137 and 89 ns), with a photon at each of a step's three samples. The engine
   deciding on its first two samples fails 48 of its cases (planted fault
   ``engine_early_samples``).

A trial code 3 mV from the reference at ss_hot
   With the new samples one photon 8 ns before the last sample of the last step still ends the
   trim one code lower at ss_hot (code 12, 168.8 mV, against 13 without the photon). Code 13's
   static threshold is 153 mV: ``det`` takes 242 ns to fall after the code, and the photon holds
   it high for about 145 ns, both beyond the samples' 200 ns and 100 ns. Attempts:

   - The samples at 200 and 300 ns: one code at ss_hot only.
   - Half the calibration switch's resistance (L 2): ``det`` after the step from 14 to 13 at
     ss_hot settled in 242.4 ns against 245.3 ns (fixed codes, no engine, in a scratch deck). The
     slow part is the pair and the sense node near their trip, not the anode. Dropped.
   - Five-cycle steps deciding on the samples at 300 and 400 ns (start-up 0.5 us longer): still
     code 12 at ss_hot, because the photon 8 ns before the 300 ns sample holds ``det`` past the
     400 ns one. Dropped.

   Both the settling and the hold grow without bound as a trial code's threshold nears the
   reference, so some trial close enough to it stays open to one avalanche at any sample times.
   The shift is one code and the trim stays inside 115 to 185 mV. With the three samples at 200,
   300 and 400 ns (below) this photon no longer moves the trim at ss_hot, and the row is met;
   ``calkept``'s photons 15 to 30 ns before the first sample still move it by one code there, to
   173.0 mV.

One avalanche at 1.2 V excess held det over both samples
   At 1.2 V excess an avalanche in calibration lifts the anode to about 1.0 V, and the sense node,
   pushed from 0.31 to 0.53 V (ss 1.98 V 125 C), relaxes slowly where the trial code's threshold
   lies 16 to 19 mV above the reference: ``det`` stayed high 129 to 135 ns from the photon. A
   photon 15 to 30 ns before the sample at 200 ns therefore kept ``det`` high at 300 ns as well and
   cleared the bit of the clean trim's own code, whose next code down lies over 185 mV. The
   ``calkept`` bench (commit a2c6f8f, ``signoff sim``, drawn blocks extracted) ended the trim at
   188.8 mV at tt 1.62 V 125 C and 187.2 mV at ss 1.98 V 125 C, against 115 to 185 mV. The
   ``calphoton`` bench had missed it: its photons come 8 ns before a sample, at 0.6 V excess, on
   steps whose trial codes lie far from the reference or on the last step.
   Fix: steps of five cycles, and a bit is cleared only when ``det`` reads high 200, 300 and 400
   ns after the trial code (commit 2d965b7). Start-up grows by 0.5 us, to 3.22 us at tt. With it
   ``calkept`` ends every trim between 150.2 and 173.0 mV at the five corners, each also at 1.62 V
   125 C and at 1.98 V, at both biases; the code moves only where the clean trim lies within
   4.4 mV of the reference. One attempt, which landed.

Eight engines in one d_cosim instance stalled ngspice
   A wrapper with a 56-bit output vector held the transient at time zero for over 30 minutes,
   while four engines (28 bits) ran normally. Widths between were not tried. The bench has five
   engines and brings out only their codes (25 bits). Icarus also
   runs one simulation in a process, so the engines cannot be split over several instances.


First photons after calibration
-------------------------------

``pre`` landed 60 to 86 mV low after the calibration-end ``rst``
   In calibration S was closed, so C_c held ``pre``'s calibration level against an anode at
   150 mV. Once armed it is held against 0 V, while ``pre`` itself only moves 28 to 59 mV
   between the two states (the pair stands at its trip in calibration and below it once armed).
   The calibration-end ``rst`` closed S onto the grounded anode, and ``pre`` stood 60 to 86 mV
   under its armed level when ``rst`` fell, relaxing through the pair with a time constant near
   8 ns. The new ``calend`` bench (trimmed code, photons 1, 3 and 10 ns after that ``rst`` falls,
   drawn blocks extracted) read 1.531, 1.405 and 1.261 ns at fs_hot and 1.454, 1.350 and
   1.205 ns at ss_hot against 1.2 ns, and 1.234 ns at tt for the photon 1 ns after. The pixel
   bench had not seen it because it judges the delay only from ``ready``, 100 ns later.
   Attempts:

   - S open and ``ccb`` held at vss while ``cal`` is high, so C_c holds ``pre`` against 0 V. The
     first photons took 0.83 to 1.135 ns, but ``pre`` now landed at its trip (6 to 11 mV above its
     calibration level at tt and ss_cold), and a fresh review showed that a last bit cleared on
     the edge of ``cal`` or a photon late in calibration leaves it there with no margin (design
     review P1 and P2). Dropped.
   - The design as it lands: ``ccb`` at a fifth of ``vref`` while ``cal`` is high, from a divider
     switched off once armed, so ``pre`` lands about 27 mV lower, 12 to 36 mV under its trip, and
     a delayed copy of ``cal`` keeps S open until ``rst`` has taken over (review P3). ``calend``
     reads 0.863 to 1.193 ns over the five corners (fs_hot worst, photon 1 ns after ``rst``) and
     the sense node stays at least 85.8 mV under its trip (ff_hot).

   Divider units of xhigh_po resistor made the pixel's operating point in calibration come out
   with the anode at -0.70 V and ``vref`` at -0.99 V, while the same divider alone and units of
   high_po both give 30 mV at the tap. The divider uses high_po units.
