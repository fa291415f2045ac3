Mismatch budget
===============

The DNL of the converter is set by device mismatch. Every threshold t_k moves by the sampler offset of slice k, and every step between thresholds adds the step error of one stage pair, so the sampler's offset counts twice in each step. This study chooses the sampler's circuit and the final sizes of both line stages, at schematic level, with the kit's mismatch models. Its samples are the input of the linearity figures until the array and its bench exist.

Bench
-----

benches/mismatch_budget.py builds one slice in ngspice from the schematics of the line stages and one sampler file of benches/samplers/, at a common scale that multiplies the width of every device of both stages and of the sampler (``--scale``, by default the scale at which the stages are drawn, which the header line of each stage schematic gives). The slow line is three ans_trimdelay_1 stages and the fast line three ans_delay_1 stages, which give each tap the slope and load of a slice. The second stage of each line drives the tap under test (D on the slow line, CLK on the fast line). The third stage and the sampler load that tap, and a second sampler loads the tap before it. Each tap carries 2 fF of wire (the strap to the next slice and the run to the sampler).

.. list-table:: Load on each tap
   :header-rows: 1

   * - Part
     - Load (fF)
   * - input of the next stage (ans_delay_1 or ans_trimdelay_1)
     - 4.5
   * - wire
     - 2.0
   * - sampler input, budget
     - at most 4.5

The figures are those of common scale 1. The next stage and the sampler's budget grow with the scale, because the stage that drives the tap grows with them, and the wire stays at 2 fF. The input loads are measured in every run as the charge that each input draws from its tap over the rising edge, divided by the supply, and the table of a run marks a sampler over its budget.

The models are loaded once per ngspice process. Python drives ngspice in pipe mode, so one process runs the bisection of many samples. Each sample sets its seed (1 + sample number) with ``setseed`` and then ``reset``, which draws new threshold shifts for every device. The bisection then changes only the STOP source with ``alter``, so every run of a sample sees the same draw. Both corners use the same seeds.

STOP pulses once while START is low, so that the sampler holds a 0 when the edges under test arrive. START rises at 0.9 ns and STOP at 0.9 ns plus the skew. Q is read 10 ps before the end of a 2.0 ns transient with a step of at most 2 ps.

For each sample the skew is bisected until the window is 0.05 ps wide. The window is 60 ps wide around the nominal threshold and moves towards the threshold up to three times if it does not hold it. The sampler offset of the sample is the interval t(D) - t(CLK) between the 50 % crossings at the sampler's pins at which Q turns from 0 to 1. A negative offset means that D must arrive before CLK (a setup time). The step error of the sample is its slow-stage delay minus its fast-stage delay (A at 50 % to Y at 50 % of the tap stages) minus the nominal LSB, taken in the last run that gives Q = 1.

The trim code of each corner is the one whose nominal LSB lies nearest 15 ps. The nominal figures come from the same bench with the mismatch factor set to 0.

Samplers
--------

Every candidate is a positive-edge flip-flop: Q takes D at the rising edge of CLK and holds it until the next rising edge, whatever D does in between. Each was run at two sizes (``scale`` multiplies the widths of the devices that make the decision).

.. list-table:: Candidates
   :header-rows: 1

   * - File
     - Circuit
     - Devices
   * - tgff.sp
     - transmission-gate master-slave flip-flop of the kit's dfxtp kind: two clock inverters, an input inverter, master and slave latches with clocked feedback, output inverter
     - 24
   * - saff.sp
     - sense-amplifier flip-flop: an inverter makes the complement of D, a StrongARM latch compares D with it at the rising CLK edge, and a NAND set-reset latch holds the decision
     - 22
   * - arbiter.sp
     - NAND arbiter between the rising edges of D and CLK (0.65/0.30 and 0.84/0.30 um at scale 1), with a hold stage
     - 28
   * - arbinv.sp
     - matched input buffers (first inverter 0.65/0.30 and 1.00/0.30 um at scale 1) into a NAND arbiter, with a hold stage
     - 36

The arbiters alone are not flip-flops, because a falling D while CLK is high flips the arbiter. Their hold stage (hold.sp) is a latch that is open only during a pulse of about three slow inverter delays after the rising CLK edge, so Q keeps the arbiter's decision until the next rising edge.

Ranking
-------

The candidates were ranked on 40 samples a corner, with pfet_01v8 and the stage sizes of the table in Line stages below except three devices: mb was still 0.65/0.70 um, mt2 was 0.65/0.15 um, and mp2 was two fingers of 1.00/0.15 um. Their runs were made with ``mismatch_budget.py rank`` on 2026-12-20 between 03:04 and 04:01 UTC, before this study was committed and before the bisection window learnt to move (it widened in place then). The circuits of benches/samplers/ are those of the runs. D / CLK gives the input load that the sampler puts on each tap.

.. list-table:: Sampler offset and Vernier step, 40 samples
   :header-rows: 1

   * - Sampler
     - scale
     - corner
     - code
     - LSB (ps)
     - D / CLK (fF)
     - mean offset (ps)
     - offset sigma (ps)
     - step sigma (ps)
   * - tgff
     - 1
     - tt / ss
     - 2 / 3
     - 17.23 / 17.48
     - 1.4 / 1.3
     - -44.0 / -80.0
     - 5.43 / 10.98
     - 0.96 / 1.58
   * - tgff
     - 2
     - tt / ss
     - 2 / 3
     - 17.95 / 18.31
     - 2.7 / 2.7
     - -36.7 / -60.5
     - 2.13 / 3.64
     - 1.03 / 1.69
   * - tgff
     - 3
     - tt / ss
     - 2 / 3
     - 18.59 / 19.07
     - 4.1 / 4.0
     - -34.5 / -55.9
     - 1.48 / 2.40
     - 1.11 / 1.79
   * - tgff
     - 4
     - tt / ss
     - 3 / 3
     - 11.62 / 19.80
     - 5.4 / 5.3
     - -33.6 / -53.9
     - 1.22 / 1.92
     - 1.15 / 1.90
   * - saff
     - 1
     - tt / ss
     - 4 / 6
     - 14.76 / 15.23
     - 5.9 / 3.3
     - 21.4 / 35.1
     - 2.32 / 3.83
     - 1.16 / 1.88
   * - saff
     - 2
     - tt / ss
     - 7 / 7
     - 27.34 / 37.82
     - 11.7 / 3.3
     - 19.0 / 30.0
     - 2.14 / 3.55
     - 1.05 / 1.71
   * - arbiter
     - 1
     - tt / ss
     - 1 / 2
     - 10.91 / 13.46
     - 2.3 / 5.6
     - -14.9 / -26.6
     - 2.16 / 3.52
     - 1.10 / 1.93
   * - arbiter
     - 2
     - tt / ss
     - 1 / 2
     - 13.27 / 18.93
     - 4.6 / 8.1
     - -6.6 / -19.6
     - 1.30 / 5.84
     - 1.23 / 2.45
   * - arbinv
     - 1
     - tt / ss
     - 2 / 3
     - 18.18 / 18.91
     - 3.3 / 3.3
     - 18.6 / 21.6
     - 2.45 / 4.03
     - 1.01 / 1.68
   * - arbinv
     - 2
     - tt / ss
     - 3 / 4
     - 11.90 / 11.71
     - 6.7 / 6.7
     - 18.6 / 13.2
     - 2.26 / 13.86
     - 1.16 / 2.31

The loads in the table are the larger of the two corners. No candidate reaches the target of 1.0 ps at ss_100C_1v60. The transmission-gate flip-flop gains most from size, because its offset is a race between two inverter delays whose threshold spread falls with area, and it keeps equal loads on both taps. The sense-amplifier flip-flop loads D with its input pair and the inverter that makes the complement of D, so the slow line carries more than the fast line and at scale 2 no trim code brings the LSB near 15 ps. The arbiters load CLK with their hold stage (arbiter) or reach 3.3 fF a tap at scale 1 (arbinv) without beating tgff at equal load. The ss figures of arbiter and arbinv at scale 2 (5.84 and 13.86 ps against 1.30 and 2.26 ps at tt) were not examined further. A spread that grows that much between corners points to samples in which the hold pulse closes before the arbiter resolves.

Two more runs at ss tried to lower the offset of tgff at scale 3 within the load budget. A third finger on mp2, which steepens both taps, gave 2.23 ps against 2.41 ps but moved the LSB to 10.7 ps at code 4 with a step sigma of 0.21 LSB. Long-channel (0.30 um) clock, input and master inverters at scale 1.5 gave 5.28 ps, because the slower inverters turn each millivolt of threshold into more time.

tgff at scale 3 is chosen. It is the best candidate within the budget of 4.5 fF a tap (4.1 fF at D and CLK), it is a plain master-slave flip-flop that Liberty describes with clocked_on CLK and next_state D, and it has the kit's dfxtp_1 as its counterpart. Scale 4 lowers the offset by a further fifth but loads each tap with 5.4 fF.

Line stages
-----------

The output inverter and the sampler share the tap, so both were sized against the same load. mp2 carries the rising edge of the tap. A total width of 2.00 um makes the edge of the drawn stage, and a third finger of 1.00 um gave no useful gain (Ranking). mp1 and mn1 have two fingers, as a trial at the review proposed. With the sampler's 4 fF on each tap the trim codes around 15 ps were too far apart: code 2 gave 18.6 ps at tt and code 3 gave 19.1 ps at ss, outside 11.25 to 18.75 ps. ``mismatch_budget.py trim`` gave the nominal LSB of every code for shorter base branches and weaker mt2.

.. list-table:: Nominal LSB per trim code (ps), tgff at scale 3, run of 2026-12-20 04:04 UTC
   :header-rows: 1

   * - Stage
     - corner
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - mb 0.70 um
     - tt / ss
     - 51.8 / 84.8
     - 26.1 / 43.1
     - 18.6 / 31.6
     - 11.2 / 19.1
     - 5.7 / 9.5
     - 3.0 / 5.0
     - 1.7 / 2.8
     - 0 / 0
   * - mb 0.60 um
     - tt / ss
     - 45.8 / 75.7
     - 24.1 / 40.0
     - 17.3 / 29.6
     - 10.6 / 18.1
     - 5.4 / 9.1
     - 2.9 / 4.8
     - 1.6 / 2.7
     - 0 / 0
   * - mb 0.50 um
     - tt / ss
     - 39.3 / 65.8
     - 21.6 / 36.3
     - 15.8 / 27.2
     - 9.8 / 16.9
     - 5.0 / 8.5
     - 2.7 / 4.5
     - 1.5 / 2.5
     - 0 / 0
   * - mt2 0.25 um
     - tt / ss
     - 50.0 / 81.6
     - 24.3 / 39.9
     - 16.8 / 28.4
     - 9.4 / 15.9
     - 8.3 / 13.7
     - 4.2 / 6.9
     - 2.3 / 3.9
     - 0 / 0

mb is shortened to 0.50 um, which puts code 2 at 15.8 ps (tt) and code 3 at 16.9 ps (ss), and keeps the codes in order at both corners. A weaker mt2 (0.25 um) also centres both corners and would have kept more area in mb, which carries part of the step's spread. It brings codes 3 and 4 within 1.1 ps of each other at tt. These runs used pfet_01v8.

The leaf cells were then given pfet_01v8_hvt under a full-width HVTP band, because without it the kit's HVTP meets at corners where a leaf cell stands between kit cells of neighbouring rows (design review, row S2). The high-Vt mp2 delayed the trimmed edge and every LSB grew, so mt2 was lengthened to 0.25 um with mb kept at 0.50 um. The cells have since returned to pfet_01v8 under an HVTP collar (anstick architecture, Leaf cells), with mt2 kept at 0.25 um. A pfet wider than 0.635 um is drawn as fingers, so mp2 is now four fingers of 0.50 um at the same total width. The sampler will be drawn on pfet_01v8 as well.

The bench reads the devices of both stages from their schematics (cells/ans_trimdelay_1/ans_trimdelay_1.spice and cells/ans_delay_1/ans_delay_1.spice), so the schematic is the only place that holds each size. Every finger has the junction area and perimeter of 0.26 um of diffusion on each side. The runs of the first round wrote every finger as a separate device. The second round writes the fingers of a device as one instance with the kit's multiplier (``m`` and ``mult``), which gives the finger's model bin, the current of all its fingers and the mismatch spread of that many fingers in one device of the simulation. The bench refuses a schematic whose devices are not nfet_01v8 or pfet_01v8. The table below gives the sizes drawn in the first round, and Second round those drawn now.

.. list-table:: Sizes of both line stages in the first round, scale 1 (w and l in um)
   :header-rows: 1

   * - Device
     - Fingers
     - w
     - l
   * - mp1
     - 2
     - 0.42
     - 0.15
   * - mn1
     - 2
     - 0.65
     - 0.35
   * - mb
     - 1
     - 0.65
     - 0.50
   * - mt0
     - 1
     - 0.65
     - 1.00
   * - mt1
     - 1
     - 0.65
     - 0.52
   * - mt2
     - 1
     - 0.65
     - 0.25
   * - mp2
     - 4
     - 0.50
     - 0.15
   * - mn2
     - 1
     - 0.42
     - 0.15

Results
-------

The design chosen in the first round ran with 200 samples a corner, with pfet_01v8 and mp2 in four fingers (``make mismatch``, started 2026-12-20 12:12 UTC, 29.1 minutes on 8 cores shared with other jobs). The run started on commit 57b110a with the regular-Vt schematics and this bench not yet committed, which the files record as uncommitted changes. The samples are committed in reports/mismatch_budget_x1_tt_025C_1v80.csv and reports/mismatch_budget_x1_ss_100C_1v60.csv, which benches/mismatch_budget.py writes (under their former names, without the scale). They are schematic-level samples. The converter's bench will draw its samples from the extracted cells instead.

The first line of each sample file is a comment that records the SHA-256 of every netlist that the samples came from, with its path: both stage schematics, benches/samplers/tgff.sp and benches/samplers/hold.sp (the deck includes hold.sp for every sampler). The bench hashes these files when it starts and again when it ends, and writes nothing if one of them has changed, because every ngspice process reads the sampler files again.

.. list-table:: tgff at scale 3 with the line stages above, 200 samples, make mismatch of 2026-12-20 12:12 UTC
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
   * - trim code
     - 2
     - 3
   * - nominal LSB (ps)
     - 14.26
     - 14.32
   * - trim span, code 0 less code 7 (ps)
     - 38.0
     - 64.3
   * - ans_delay_1 delay at the tap (ps)
     - 91.1
     - 139.2
   * - ans_trimdelay_1 delay at the tap (ps)
     - 105.3
     - 153.6
   * - input load of the sampler, D / CLK (fF)
     - 4.09 / 4.09
     - 3.97 / 3.96
   * - input load of the next stage, slow / fast line (fF)
     - 4.48 / 4.48
     - 4.31 / 4.28
   * - mean sampler offset (ps)
     - -34.4
     - -56.3
   * - sampler offset sigma (ps)
     - 1.75
     - 2.97
   * - design target (ps)
     - 1.3
     - 1.0
   * - step sigma (ps)
     - 1.39
     - 2.30
   * - step sigma (LSB)
     - 0.097
     - 0.161

The sampler misses its target at both corners, by 34 % at tt and by a factor of 3.0 at ss. The earlier run with pfet_01v8_hvt and mp2 in two fingers of 1.00 um (``make mismatch`` of 2026-12-20 07:35 UTC) gave offset sigmas of 1.92 and 3.22 ps, step sigmas of 0.113 and 0.212 LSB with code 4 at ss, and a DNL of 0.60 and 1.11 LSB. Against the pfet_01v8 run of 04:10 UTC, which had mt2 at 0.15 um and mp2 in two fingers of 1.00 um, the offset sigma is 11 % larger at tt and 15 % larger at ss, and this run does not separate the effect of mt2 from that of the fingers.

Lines
-----

benches/mismatch_lines.py builds the lines as the converter's bench will. Each of 2,000 lines has 16 slices, and every slice draws its step error and its sampler offset independently, with replacement, from the 200 samples of a corner (Python ``random.Random(1)``). Threshold k is t_k = (k - 1) LSB plus the step errors of slices 2 to k plus the offset of slice k. Each line takes its own LSB, (t_16 - t_1) / 15. Its DNL is the largest abs((t_k+1 - t_k) / LSB - 1) and its INL the largest abs((t_k - t_1) / LSB - (k - 1)). dnl_lsb and inl_lsb are the 95th percentiles (nearest rank) of the lines' values. The spread comes from 20 pools of 200 samples, each drawn with replacement from the 200, and 2,000 lines from each pool. Comment lines of the sample files, the hash line among them, are skipped.

.. list-table:: DNL and INL of 2,000 lines, in LSB (make mismatch of 2026-12-20 12:12 UTC, lines built at 12:41 UTC)
   :header-rows: 1

   * - Corner
     - dnl_lsb
     - worst line
     - pools, lowest to highest
     - inl_lsb
     - worst line
     - pools, lowest to highest
   * - tt_025C_1v80
     - 0.558
     - 0.758
     - 0.506 to 0.602
     - 0.637
     - 0.894
     - 0.577 to 0.681
   * - ss_100C_1v60
     - 0.949
     - 1.312
     - 0.871 to 1.029
     - 1.068
     - 1.455
     - 0.971 to 1.156

The DNL limit of 0.5 LSB is still missed at both corners, and every pool misses it as well. The INL limit of 1.0 LSB is met at tt and missed at ss, where only the lowest pools lie within it. ``make mismatch`` therefore ends with an error. The misses stand in signoff/pending as plan:case:mismatch_dnl, and the missed sampler target as plan:miss:sampler_sigma.

The bench prints no hand estimate, so the following one was worked from the sigmas of Results. Each step moves by its own step error and by the offsets of its two samplers, so its spread is sqrt(2.30² + 2 x 2.97²) = 4.80 ps at ss, or 0.335 LSB. For 15 independent normal steps the 95th percentile of the largest deviation lies at z = 2.93, where (2 Phi(z) - 1)^15 = 0.95, which gives 0.981 LSB against 0.949 from the lines. At tt the same estimate gives 2.83 ps, 0.199 LSB and 0.582 LSB, against 0.558. The step spread alone gives 0.47 LSB at ss and 0.28 LSB at tt, so the sampler now takes the larger share at both corners. To meet 0.5 LSB with these stages the sampler's offset sigma would have to fall to 0.58 ps at ss and 1.42 ps at tt.

Dominant devices
----------------

``mismatch_budget.py groups`` switches the mismatch on in one group of devices at a time and holds every other device at its nominal threshold (``alter`` of delvto after each ``reset``). The groups are the comment blocks of the sampler file, the tap stages, the other line stages and the sampler of the tap before. The run of 2026-12-20 08:02 UTC took 40 samples a group at ss_100C_1v60, with the high-Vt stages and mt2 at 0.25 um (32.4 minutes, shared with other work on the machine). In brackets are the figures of the run of 04:44 UTC with pfet_01v8 and mt2 at 0.15 um. The groups were not run again with pfet_01v8 and the four-finger mp2, because a groups run at one corner samples as many circuits as the run of Results at both corners.

.. list-table:: Offset sigma of tgff at scale 3 by group, ss_100C_1v60
   :header-rows: 1

   * - Group
     - devices
     - sigma (ps)
     - share of the variance
   * - input inverter
     - 2
     - 1.81 (2.08)
     - 46 % (66 %)
   * - clock inverters
     - 4
     - 1.65 (1.13)
     - 38 % (19 %)
   * - master latch
     - 8
     - 0.91 (0.94)
     - 12 % (14 %)
   * - slow-line tap stage
     - 11
     - 0.47 (0.24)
     - 3 % (1 %)
   * - fast-line tap stage
     - 11
     - 0.23 (0.16)
     - 1 % (0 %)
   * - every other group
     - 78
     - under 0.07 each
     - 0 %

The groups add in quadrature to 2.67 ps, against 3.22 ps with all devices at once in the 200 samples of Results (2.56 against 2.58 ps before). Each group's sigma comes from 40 samples, whose sigma alone spreads by about 11 %, so the gap is larger than that spread and was not examined further. With the high-Vt pfets the clock inverters carry twice their former share: their slower edges turn threshold spread into more time. The input inverter still leads, and within it the nfet (1.26/0.15 um), whose threshold spread is 16.5 mV because the kit multiplies the nfet mismatch of short, narrow devices by its length and width factor. The rising D edge is carried through that nfet, and the pfet adds almost nothing. A longer input nfet lowers its spread but slows the inverter by more (tgffl in Ranking), so the next step is a wider input nfet within the load budget, stronger clock inverters, or a sampler whose D input is the master's transmission gate alone.

Second check
------------

``mismatch_budget.py check`` (run of 2026-12-20 08:35 UTC, after the groups run above) checks the measurement by a different method. It moves the threshold of each device of the largest group by +10 mV and -10 mV with mismatch off, bisects the offset each time, and multiplies each slope by the device's threshold sigma from the kit's expression (the matching constant over sqrt(w l), with the nfet length and width factor). The sum in quadrature must lie within 0.7 to 1.4 times the sampled sigma of that group. The same run delays START by 10 ps. The threshold skew must move by +10 ps and the offset at the pins by 0, each within 0.1 ps, which catches a swapped sign or a doubled interval.

.. list-table:: Second check at ss_100C_1v60 (in brackets the run of 05:00 UTC with pfet_01v8)
   :header-rows: 1

   * - Quantity
     - expected
     - result
   * - d offset / d Vt of the input nfet
     -
     - -0.138 ps/mV x 16.45 mV (-0.120)
   * - d offset / d Vt of the input pfet (pfet_01v8_hvt)
     -
     - -0.006 ps/mV x 10.25 mV (-0.004 x 10.91 mV)
   * - offset sigma of the input inverter, from sensitivities
     - 0.7 to 1.4 times 1.81 ps
     - 2.26 ps (1.25), pass (1.97 ps, 0.95)
   * - threshold skew moved by START 10 ps later
     - +10 +- 0.1 ps
     - +9.99 ps
   * - offset at the pins moved
     - 0 +- 0.1 ps
     - -0.05 ps

The ratio moved from 0.95 to 1.25 and stays inside its band. The sampled group sigma comes from 40 samples, so part of the move is the spread of that estimate. The check takes its largest group from the last groups run, so it was not run again with the current stages either.

tests/python/test_mismatch_budget.py tests the bisection against a stand-in for ngspice whose threshold is known, the bands of the check just inside and just past each end, and the failures on a garbled, missing or unbracketed result. It also holds the bench's stages to the drawn schematics, and checks that the hash line comes first, names every netlist of the deck and changes with any of them.

Second round
------------

The first round left the DNL over 0.5 LSB at both corners with tgff at scale 3 and the stages of the table above. The second round scales every device width of both line stages and of the sampler together, so that the stage's output edge and the sampler's input grow at the same rate and the tap's slope stays put. Scale 1 is the design of the first round. Every device whose total width exceeds one finger is split into the fewest fingers of equal width on the 5 nm grid, at most 0.635 um for pfets (HVTP collar) and 0.65 um for nfets (the widest n finger that the stages draw). A sampler pfet of 0.64 um at scale 1, just over the limit, is cut to one finger of 0.635 um rather than split into two of 0.32 um. ``make mismatch-scales`` runs 200 samples a corner at each of the scales 2, 2.5 and 3 in turn (started 2026-12-20 14:57 UTC on commit 104104b, 21.6, 22.5 and 32.6 minutes on 8 cores shared with other jobs), and benches/mismatch_lines.py builds 2,000 lines from each. The files are reports/mismatch_budget_xS_CORNER.csv and reports/mismatch_lines_xS.json. Scale 1 is the run of Results, whose pfets were single devices of up to 1.92 um.

.. list-table:: 200 samples a corner at each common scale, tt_025C_1v80 / ss_100C_1v60
   :header-rows: 1

   * - Scale
     - Sampler input (fF)
     - Step sigma (LSB)
     - Offset sigma (ps)
     - DNL p95 (LSB), pools
     - INL p95 (LSB), pools
   * - 1
     - 4.09 / 3.97
     - 0.097 / 0.161
     - 1.75 / 2.97
     - 0.558 / 0.949, 0.51 to 0.60 / 0.87 to 1.03
     - 0.637 / 1.068, 0.58 to 0.68 / 0.97 to 1.16
   * - 2
     - 8.24 / 8.00
     - 0.072 / 0.122
     - 1.82 / 3.16
     - 0.557 / 0.967, 0.51 to 0.60 / 0.89 to 1.03
     - 0.575 / 0.985, 0.52 to 0.62 / 0.90 to 1.07
   * - 2.5
     - 10.30 / 10.04
     - 0.062 / 0.105
     - 1.60 / 2.78
     - 0.484 / 0.833, 0.44 to 0.52 / 0.76 to 0.89
     - 0.499 / 0.849, 0.46 to 0.54 / 0.77 to 0.92
   * - 3
     - 12.34 / 12.04
     - 0.058 / 0.098
     - 1.45 / 2.53
     - 0.450 / 0.782, 0.41 to 0.48 / 0.72 to 0.83
     - 0.463 / 0.797, 0.42 to 0.50 / 0.73 to 0.86

No scale meets the DNL at ss. Every sampler stays within its load budget (4.5 fF times the scale) at every scale. The step sigma falls as one over the square root of the scale, because the stage fingers keep their widths and only their number grows. The sampler's offset sigma does not fall from scale 1 to scale 2, and after that it falls as one over the square root of the scale. The kit's mismatch models multiply the threshold spread of a device by a factor of its finger's width and length, which grows as the finger narrows (benches/stage_mismatch.py, nfet_factor, and the pfet's own factor in the kit's models). The first round drew the sampler's wide devices as single devices, and scale 2 splits them into fingers. For the input inverter's nfet, which leads the sampler's offset (Dominant devices), the factor is 2.13 at 1.26/0.15 um and 3.06 at 0.63/0.15 um, 1.43 times as much, and for the clock inverters' pfets 1.51 times as much at 0.55 um as at 1.92 um. Twice the area divides the spread by 1.41, so the hand estimate puts the offset sigma at scale 2 at 1.01 to 1.07 times that of scale 1, 1.77 to 1.87 ps at tt and 3.0 to 3.2 ps at ss, against 1.82 and 3.16 ps sampled. The review's trial had found 0.76 and 1.19 ps at scale 2 with single devices, which cannot be drawn under the collar. At ss the DNL of 2.93 times the square root of (step squared plus twice the offset squared) is 1.02, 0.88 and 0.82 LSB at the three scales, against 0.97, 0.83 and 0.78 from the lines. Reaching 0.5 LSB at ss with this sampler would need about scale 8.

The stages are therefore drawn at scale 2. The DNL rule of the study is not met at any scale that was run, so the choice rests on what each scale leaves to the sampler. The stage's step spread alone gives 2.93 x 0.122 = 0.36 LSB at ss at scale 2, and the sampler's share of the 0.5 LSB budget (below) grows from nothing at scale 1, where the step with its margin spends the whole budget at ss, to 1.03 ps at scale 2, but only to 1.25 ps at scale 2.5 and 1.27 ps at scale 3, for 1.25 and 1.5 times the stage's area and power. The sampler misses its share by a factor of about 3 at ss at every scale, so the gap is the sampler's circuit, not its size. At scale 2 both stages compact to 26 sites (11.96 um), within the reach of one tap of the kit's rows, while a drawing at scale 2.5 took 33 sites (15.18 um), over the reach of one tap, so the row array's check of tap reach failed on it. The sampler of the converter (ans_sampler_1) must reach an offset sigma of 1.03 ps at ss and 1.48 ps at tt on these stages, a third of that of tgff at scale 2 at ss.

.. list-table:: Line stages at scale 2 (w and l in um)
   :header-rows: 1

   * - Device
     - Fingers
     - w
     - l
   * - mp1
     - 3
     - 0.56
     - 0.15
   * - mn1
     - 4
     - 0.65
     - 0.35
   * - mb
     - 2
     - 0.65
     - 0.50
   * - mt0
     - 2
     - 0.65
     - 1.00
   * - mt1
     - 2
     - 0.65
     - 0.52
   * - mt2
     - 2
     - 0.65
     - 0.25
   * - mp2
     - 7
     - 0.57
     - 0.15
   * - mn2
     - 2
     - 0.42
     - 0.15

Trim
~~~~

At scale 2 with mt2 at 0.25 um, as in the scale runs, the codes nearest 15 ps were code 2 at tt (13.8 ps, 7.7 % off) and code 3 at ss (13.8 ps, 8.3 % off), and codes 3 and 4 lay 1.0 ps apart at tt and 2.0 ps apart at ss. mt2 is the branch of T2, the largest unit. At 0.25 um its channel is short enough that it carries less than four times the current of mt0, so code 4 (mt2 alone) came close to code 3 (mt0 and mt1). ``mismatch_budget.py trim --scale 2`` gave the nominal LSB of every code with mt2 shorter and wider (started 2026-12-20 15:42 UTC on commit 104104b, nominal runs without mismatch):

.. list-table:: Nominal LSB per trim code at scale 2 (ps), tt_025C_1v80 / ss_100C_1v60
   :header-rows: 1

   * - mt2
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
   * - 2 x 0.65/0.25
     - 36.9 / 62.2
     - 19.5 / 33.0
     - 13.8 / 24.0
     - 8.0 / 13.8
     - 7.0 / 11.8
     - 3.6 / 6.0
     - 2.0 / 3.3
   * - 2 x 0.65/0.21
     - 37.5 / 63.3
     - 20.2 / 34.1
     - 14.5 / 25.1
     - 8.6 / 14.9
     - 6.2 / 10.3
     - 3.2 / 5.3
     - 1.7 / 3.0
   * - 2 x 0.65/0.20
     - 37.7 / 63.6
     - 20.3 / 34.4
     - 14.6 / 25.3
     - 8.7 / 15.2
     - 6.0 / 10.0
     - 3.1 / 5.2
     - 1.7 / 2.9
   * - 3 x 0.53/0.25
     - 37.7 / 63.4
     - 20.4 / 34.5
     - 14.7 / 25.5
     - 8.9 / 15.4
     - 5.7 / 9.6
     - 3.0 / 5.0
     - 1.6 / 2.8

Code 7 is the fast stage's own circuit and gives 0 at every corner. In this bench mt2 at 0.20 um puts code 2 at 14.6 ps at tt (2.7 % off) and code 3 at 15.2 ps at ss (1.3 % off), and opens codes 3 and 4 to 2.7 ps apart at tt. A third finger gives the same codes and costs a gate in the n row. The stages were drawn with mt2 at 0.20 um and extracted, and the stage bench of the sign-off (benches/stage_lsb.sp, the sampler's input as a 10.2 fF capacitor on every tap) then gave code 2 at 16.83 ps at tt, 12 % off (``make lsb-check`` of 2026-12-20 16:19 UTC). With mt2 at 0.25 um the same bench gave 6.2 % at tt and 7.2 % at ss (``signoff run --only spec`` of 15:42 UTC). The wiring of the extracted cells slows both stages and lengthens every LSB by about 15 %, so the schematic bench's shortfall of about 8 % at 0.25 um becomes an excess of 6 to 7 %, and 0.20 um an excess of 12 %. mt2 therefore stays at 0.65/0.25 um. On the extracted stages with mt2 at 0.25 um the code nearest 15 ps is code 2 at tt (15.94 ps, with 22.81 and 9.19 ps beside it) and code 3 at ss (16.08 ps, with 27.83 and 13.44 ps beside it), from ``make lsb-check`` of 16:27 UTC and ``benches/lsb_check.py --corner ss_100C_1v60`` of 16:25 UTC. The converter's own LSB comes from the extracted array with its sampler and wiring, so the stretch row tdc_lsb_error_fine depends on where the whole trim curve lands, and a trim code within 10 % of 15 ps at both corners is not assured by the trim's step. A finer step near 15 ps would need a fourth trim bit or a smaller unit branch, which this design does not have.

Shares
~~~~~~

The stage is drawn, so its step takes its sampled sigma with a margin of 1.1 for the spread of signoff's smaller sample, and the sampler's offset takes the rest of the budget: 2.93 x sqrt(step share^2 + 2 x offset share^2) = 0.5 LSB at each corner (benches/mismatch_lines.py, shares). A threshold moves by its own sampler's offset and its neighbour's, so the offset counts twice.

.. list-table:: Spreads and shares of the drawn design, 200 samples a corner (LSB, with ps in brackets)
   :header-rows: 1

   * - Corner
     - LSB (ps)
     - step sigma
     - step share
     - offset sigma
     - offset share
   * - tt_025C_1v80
     - 13.84
     - 0.072 (1.00)
     - 0.079 (1.10)
     - 0.131 (1.82)
     - 0.107 (1.48)
   * - ss_100C_1v60
     - 13.76
     - 0.122 (1.68)
     - 0.134 (1.85)
     - 0.230 (3.16)
     - 0.075 (1.03)

The stage's share is a [[spec]] row of signoff/anstick.toml at each corner, on the bench stage_lsb with signoff's own 40 mismatch samples of the extracted cells and ``statistic = "sigma"`` of the LSB at the corner's code (stage_step_sigma_tt and stage_step_sigma_ss). Each row holds at its own corner only, because the share and the code differ between corners. The sampler's row comes with ans_sampler_1.

``make mismatch`` ran the drawn stages (started 2026-12-20 16:23 UTC, 29.8 minutes on 8 cores shared with other jobs) and wrote reports/mismatch_budget_x2_tt_025C_1v80.csv and reports/mismatch_budget_x2_ss_100C_1v60.csv, whose first line holds the SHA-256 of the drawn schematics. The files record commit e4d3e8c, read when the run ended, whose cells and benches are those of the run. Its 200 sample rows at each corner are identical to those of the scale run at scale 2, because the drawn schematics hold exactly the devices that the bench derives from scale 1, and so are its figures: DNL 0.557 LSB at tt and 0.967 LSB at ss, INL 0.575 and 0.985 LSB (reports/mismatch_lines_x2.json). signoff's own 40 samples of the extracted stages give a step sigma of 0.995 ps at tt and 1.643 ps at ss (signoff run of 2026-12-20 16:31 UTC), against 1.00 and 1.68 ps from the study's schematics, so both rows pass within their shares of 1.10 and 1.85 ps. The stage bench loads each tap with a capacitor where the study has the sampler's devices, and the two agree within 1 % at tt and 3 % at ss.

Open items
----------

No common scale meets the DNL at ss with tgff, and the sampler misses its share of the budget by a factor of about 3 at ss at the drawn scale (plan:miss:sampler_sigma, plan:case:mismatch_dnl). The groups and the second check date from the high-Vt stages of the first round and were not run at scale 2. The samples are of schematics. The extracted ans_sampler_1, ans_delay_1 and ans_trimdelay_1 will replace them, and the stage's rows already run on signoff's samples of the extracted stages.
