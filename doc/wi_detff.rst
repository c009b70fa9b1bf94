wi_detff
========

wi_detff is a dual-edge D flip-flop. Q takes the value of D at every rising and every falling edge of CLK, so that a register clocked at half the frequency of a single-edge one moves the same data. It follows the single-transistor-clocked TSPC design of A Novel Energy-Efficient Approach for RT-Free TSPC Dual-Edge Triggered Flip-Flops Using STC (Sections 3.1 and 3.2), re-sized for SG13G2 at 1.2 V. Only CLK is used, and no inverted clock is made inside the cell. This page covers the schematic, the plan of its layout and its CLK pin. The drawn layout and the Liberty views come later.

Ports
-----

====== ========= ==============================================
port   direction function
====== ========= ==============================================
CLK    input     clock, both edges active
D      input     data
Q      output    D at the last clock edge
VDD    supply    1.2 V
VSS    supply    0 V
====== ========= ==============================================

Circuit
-------

D is inverted once to Db, which feeds two halves. The upper half stores on the rising edge. Its master (P3, P1, N1 and P3b, P2, N2) is transparent while CLK is low, and its slave (N4, P7, N7 and N4b, P8, N8) while CLK is high. The lower half is its mirror and stores on the falling edge, with the master N5, N9, P9, N5b, N10, P10 and the slave P6, P11, N11, P6b, P12, N12. The two slaves drive the shared node QT, and the output inverter drives Q from QT.

Each stage is a buffer whose pull-up (in the upper master and the lower slave) or pull-down (in the upper slave and the lower master) passes through one clocked device. While that device is off, a stage can move its output in one sense only, and the stage after it cannot move at all, so the pair holds. The unclocked device of the opaque slave can still drive QT, but only toward the level that the transparent slave drives. That slave's stored value equals the opaque slave's value in that case, so the two never pull QT apart in a settled state. For a short time after an edge at which the data changed, they do fight until the opaque slave's master catches up.

Keepers hold every node that would otherwise float. They are minimum-width devices, 0.30 um long.

========== ===================================== =======================================================
net        held by                               when
========== ===================================== =======================================================
X          N14 with N3 (low), PKX via P1 (high)  CLK high: low while MID is high, high while MID and Db
                                                 are low
MID        N15 with N3 (low), PKM via P2 (high)  CLK high, both levels, driven from MIDb
Y          NKY via N7 (low), PKY (high)          CLK low: the level that QT asks for
Xn, MIDn,  the mirror devices NKX, P16 with P5,  CLK low, or for Yn CLK high
Yn         P17, NKM, NMNB/PMNB, PKYN, NKYN
========== ===================================== =======================================================

Devices
-------

All devices are sg13_lv_nmos and sg13_lv_pmos. Widths and lengths are in um. A name that the paper uses is kept for the device that does the same job.

========= ============ ====== ===== ==================================================
device    type         W      L     role
========= ============ ====== ===== ==================================================
PI, NI    pmos, nmos   0.64,  0.13  input inverter, Db = !D
                       0.42
P3        pmos         0.96   0.13  clocked head of the X stage (paper P3)
P1, N1    pmos, nmos   0.96,  0.13  X stage of the upper master
                       0.50
P3b       pmos         0.48   0.13  clocked head of the MID stage
P2, N2    pmos, nmos   0.96,  0.13  MID stage of the upper master
                       0.50
N4        nmos         0.30   0.13  clocked foot of the Y stage (paper N4)
P7, N7    pmos, nmos   0.80,  0.13  Y stage of the upper slave
                       0.60
N4b       nmos         0.30   0.13  clocked foot of the QT stage
P8, N8    pmos, nmos   0.80,  0.13  upper slave's driver of QT
                       0.60
N5, N5b    nmos        0.30   0.13  clocked feet of the lower master (paper N5)
N9, P9    nmos, pmos   0.60,  0.13  Xn stage
                       0.80
N10,      nmos, pmos   0.60,  0.13  MIDn stage
P10                    0.80
P6        pmos         0.96   0.13  clocked head of the Yn stage (paper P6)
P6b       pmos         0.48   0.13  clocked head of the QT stage of the lower slave
P11,      pmos, nmos   0.96,  0.13  Yn stage
N11                    0.50
P12,      pmos, nmos   0.96,  0.13  lower slave's driver of QT
N12                    0.50
N3        nmos         0.15   0.30  clocked keeper foot (paper N3)
N14,      nmos         0.15   0.30  keepers of X and MID low (paper N14, N15)
N15
PKX,      pmos         0.15   0.30  keepers of X and MID high, through P1 and P2
PKM
PMB,      pmos, nmos   0.15   0.13  MIDb = !MID for the keepers of MID
NMB
NKY,      nmos, pmos   0.15   0.30  keepers of Y
PKY
P5        pmos         0.15   0.30  clocked keeper head (paper P5)
P16,      pmos         0.15   0.30  keepers of Xn and MIDn high (paper P16, P17)
P17
NKX,      nmos         0.15   0.30  keepers of Xn and MIDn low, through N9 and N10
NKM
PMNB,     pmos, nmos   0.15   0.13  MIDnb = !MIDn for the keepers of MIDn
NMNB
PKYN,     pmos, nmos   0.15   0.30  keepers of Yn
NKYN
PO, NO    pmos, nmos   1.12,  0.13  output inverter, drive fingers
                       0.74
========= ============ ====== ===== ==================================================

Changes from the paper
----------------------

The paper's figures are for a 32 nm process and serve as context only. Its schematic is described in words, and these changes were made in rebuilding it.

Input inverter.
   Each master and slave inverts twice and the output stage once, so D is inverted at the input to give Q = D. The paper's D'' is the same signal.

One clocked device for each stage.
   The paper shares one clocked device between the two stages of each master and slave. While that device is off, the shared head or foot joins the two stages: in the upper master, P1 and P2 connect MID to X through the head when Db and X are low, and in the upper slave N7 and N8 connect Y to QT through the foot while the lower slave drives QT. Each stage therefore has its own clocked device (P3 and P3b, N4 and N4b, N5 and N5b, P6 and P6b), which gives ten clocked gates in all with the keepers' N3 and P5. The clock-load study (below) tried each buffer with one shared device on its own, with keepers that act on the buffer's nets themselves at two sizes; every shared form missed the hold row on the schematic, from 23 % to 53 % of VDD. Each buffer therefore stays split, which departs from the brief, and stands in ``signoff/pending`` as ``plan:detff:split_*``. An earlier study of 2026-12-19, with all four buffers shared at once and the keepers of the split form, stored 4 of 32 edges wrongly; its script has been replaced by the clock-load study.

Keepers of MID and MIDn driven from MIDb and MIDnb.
   The paper holds MID from the slave's node. That node still holds its old value just after the rising edge, when the keeper foot N3 turns on. In the first hold run at typ_1p20V_25C the keeper then pulled MID low at the edge and the upper half stored the wrong value (hold figure 100 % of VDD). Two minimum inverters give MIDb and MIDnb, which follow MID and MIDn at once.

Keepers added.
   Without keepers the switch-level check finds X, MID, Y, Xn, MIDn and Yn floating (``tests/test_floating.py``). The paper names keepers for MID, MIDn, X low and Xn high only. PKX, NKX, NKY, PKY, PKYN and NKYN hold the rest. Each keeper of a master reaches its net through the stage's own data device, so it is off whenever the data asks for the other level and never fights a write in the transparent phase.

Checks on the schematic
-----------------------

``wistick floating wi_detff_1`` walks every input vector and stored state at switch level and finds no gate-driving net without a path to a rail. The benches below are plain ngspice decks that signoff can also run on the extracted netlist. Each is written by its generator in ``benches/``, and the expected levels of the hold and write decks come from the switch-level model of the schematic.

=========== ==========================================================================================
bench       figure
=========== ==========================================================================================
function    Q half a phase before each of 32 rising and falling edges against D at the edge, 5 ns
            phases; mismatches
hold        clock stopped 2 ms at each level with each stored value, D toggling every 1 us for the
            first 20 us and then resting at the opposite value; the worst distance of any gate-driving
            net or Q from its expected rail, in % of VDD
write       2.5 ns phases with D changing in two phases out of three; the worst time from the clock edge
            that opens a stage until the keeper-held net it writes is within 10 % of its new rail, in % of
            the phase
=========== ==========================================================================================

signoff runs the hold and write decks as [[bench]] entries. Until wi_detff_1 is drawn, its [[cell]] has no layout, and signoff holds the schematic (``build/views/cdl/wi_detff_1.cdl``) to the locked rows in the items ``hold/schematic`` and ``write/schematic``; the rows themselves stay open in ``signoff/pending`` until the extracted netlist exists. ``signoff run signoff/wistick.toml`` runs them at the two CI corners, and ``make corners`` runs ``signoff/wistick_corners.toml``, which adds ff at 1.32 V and -40 C, ss at -40 C, tt at 125 C, and mos_sf and mos_fs at 1.08 V, -40 C and 125 C. The locked hold row is run at 25 C and 125 C at every corner, whatever the corner's own temperature, so hold at -40 C is not part of it. The figures below, for the schematic with the clocked widths that the clock-load study chose, are from ``spec/values.csv`` of ``make corners`` on 2026-12-20 from the sources of this commit.

================ ======= ================ ================ ==================
corner           models  hold at 25 C     hold at 125 C    write (% of phase)
                         (% of VDD)       (% of VDD)
================ ======= ================ ================ ==================
typ_1p20V_25C    mos_tt  0.28             0.13             7.8
slow_1p08V_125C  mos_ss  0.41             0.41             11.0
fast_1p32V_m40C  mos_ff  0.06             0.06             5.3
slow_1p08V_m40C  mos_ss  0.41             0.41             11.7
typ_1p20V_125C   mos_tt  0.28             0.13             7.7
sf_1p08V_m40C    mos_sf  0.23             0.27             8.3
sf_1p08V_125C    mos_sf  0.23             0.27             8.1
fs_1p08V_m40C    mos_fs  0.44             0.27             14.4
fs_1p08V_125C    mos_fs  0.44             0.27             10.6
================ ======= ================ ================ ==================

The limits are 10 % of VDD for hold and 50 % of the phase for write. The write figure is taken at the corner's own temperature.

The hold deck sets reltol to 1e-4. Over the 2 ms stop ngspice takes steps of up to 2 us, and at its default of 1e-3 a driven node drifts: at mos_ss, 1.08 V and 25 C the figure was 5.63 % of VDD at 1e-3, 0.28 % at 1e-4, 0.011 % at 1e-5 and 0.0019 % at 1e-6, and at 1e-3 MIDb, an inverter output, sat 54 mV above VDD. These four runs were made on 2026-12-20 from signoff's deck of that point, on the schematic before the clock-load study changed its clocked widths, with only the reltol option changed. 1e-4 is the characteriser's tolerance; the figure it leaves is at most 0.3 % of VDD of numerical drift against a limit of 10 %.

``make function`` runs the function bench on the schematic at the keeper design corners and fails when a stored edge is wrong; no locked row holds the function bench, and once the layout exists signoff's logic check holds the cell. ``make benches`` prints the hold and write figures of the schematic at the same corners for studies, and judges none.

The keeper fault ``tests/faults/detff_no_keeper.patch`` deletes N15 and PKM. It is a [[fault]] entry of ``signoff/wistick.toml``, and signoff plants it in a copy of the project, rebuilds the CDL and expects ``spec:hold/schematic`` to fail. ``tests/test_faults.py`` applies it to a copy of the schematic and finds MID floating at switch level. On 2026-12-20, ``signoff sim signoff/wistick.toml hold --schematic`` on a patched copy gave a hold figure of 47.5 % to 100.8 % of VDD at the four points (both CI corners at 25 C and 125 C), against 0.13 % to 0.41 % unpatched.

Keeper size
-----------

The keepers' size was chosen with ``benches/keeper_sweep.py``, which runs the write and hold benches on the schematic with every keeper at one width and length (the MIDb and MIDnb inverters take the width too). Its run of 2026-12-19 at the corners where a writer is weakest against a keeper gave, as the worst over those corners:

=============== ==================== ================= ==============================================
keeper W/L (um) write (% of phase)   hold (% of VDD)   note
=============== ==================== ================= ==============================================
0.15/0.13       fails                100.0             a keeper wins at mos_fs, 1.08 V, -40 C
0.15/0.30       13.7                 0.60              the schematic's size
0.15/0.60       10.2                 0.21
0.30/0.30       fails                100.0             fails at mos_fs and ss, -40 C
0.30/0.60       32.1                 0.06              mos_fs, -40 C is the worst
0.30/1.00       16.0                 0.10
=============== ==================== ================= ==============================================

That run was made with the clocked widths before the clock-load study; the chosen widths keep the keepers at 0.15/0.30 um and pass hold and write at every corner (table above).

At 0.13 um a minimum keeper wins against its writer at mos_fs, 1.08 V and -40 C, so a net never reaches its new rail and the stored value is lost. 0.15/0.30 passes at every keeper corner with the write well inside its limit, and a longer keeper holds a struck node with less current, so 0.15/0.30 is kept on the schematic. A 0.15 um diffusion cannot hold a contact, whose least Activ width is 0.30 um. The layout must therefore either widen the diffusion at each keeper contact or use 0.30 um keepers, which need about 1 um of length for the same margin.

Critical charge
---------------

``benches/qcrit.py`` searches, for each of the 20 nets inside the cell, each stored value and the middle of each
clock phase, the least charge of the seu bench's double exponential (5 ps and 50 ps) that flips Q, in the sense that
disturbs the net (``doc/wi_tmrdet.rst``, Strike bench). It tries 1 fC and 1000 fC first, then bisects the logarithm
of the charge in at most ten steps; a case that does not flip at 1000 fC is recorded as above it, because a
transparent stage's input is restored before the next edge whatever the charge (design review R9). The bench fails
if 1 fC flips Q, if no case flips at 1000 fC, or if a run fails. Q, CLK, D and the supplies are not struck: Q's own
transient is restored by the output inverter within the phase and is the voter's concern in wi_tmrdet_1, and the
others are ideal sources in the bench.

signoff runs it as a command bench on the schematic until the layout exists. In CI the cases run in step, sixteen
strikes to a transient, and a case is dropped once its bracket's lower end reaches the least charge found so far, so
that CI pays for the least charge only; it prints ``qcrit.least_fc`` for the stretch row qcrit (at least 10 fC).
The signoff run of 2026-12-20 gave 6.66 fC at typ_1p20V_25C and 5.55 fC at slow_1p08V_125C, both on MID with 0
stored in the high phase, below the stretch row's 10 fC; the row gates nothing, and ``plan:stretch:qcrit`` stands
in ``signoff/pending`` with the figure. The extracted cell adds wiring capacitance to every net.

``make study`` searches every case to the end (``benches/qcrit.py --table``). Its run of 2026-12-20 at
typ_1p20V_25C on the schematic (11 rounds, 31 transients, 2.3 CPU-minutes) gave these 23 cases that flip Q; the
other 57 do not flip at 1000 fC, among them every case of Db, hx, fxn, k5, kf and fq.

======= ====== ====== ========== ======
net     stored phase  charge     fC
======= ====== ====== ========== ======
MID     0      high   taken off     6.7
MIDn    1      low    put on        8.0
hm      0      high   taken off     8.5
MIDb    0      high   put on        8.9
fmn     1      low    put on       11.7
Y       0      high   put on       18.6
Yn      1      low    taken off    18.6
Xn      1      low    taken off    19.3
QT      1      low    put on       24.5
QT      0      high   taken off    24.6
X       0      high   put on       25.8
Y       1      low    taken off    29.4
Yn      0      high   put on       30.6
QT      0      low    taken off    31.2
Yn      0      low    put on       32.1
QT      1      high   put on       33.2
Y       1      high   taken off    33.2
hqn     0      high   taken off    45.5
hyn     1      low    taken off    54.6
MIDnb   1      low    taken off    69.6
MIDn    0      low    taken off    78.1
hqn     0      low    taken off    97.6
fy      0      high   put on      121.9
======= ====== ====== ========== ======

The least case was compared with a hand calculation. In the same state (0 stored, 0.5 ns into the high phase), 0.1 fC taken off MID in
1 ps lowered it by 32.6 mV, so MID holds 3.07 fF; a constant current of 20 uA taken off MID over the rest of the
phase held it at 0.597 V, half of VDD, so what holds MID restores about 20 uA there (two ngspice runs of
2026-12-20 on signoff's converted schematic). A strike that flips Q must move MID through its swing, C x VDD =
3.69 fC, and outrun the restoring current while its own current exceeds it: a 6.66 fC strike starts at 148 uA and
falls below 20 uA after 50 ps x ln(148/20) = 100 ps, in which the keeper puts back 2.0 fC. The sum, 5.7 fC, is
15 % below the searched 6.66 fC; a searched charge twice or half as large would differ from it by a factor of at
least 1.7.

Clock load
----------

The dual-edge cell is meant to cut clock power, and the schematic's CLK pin ate the saving: 10.24 fF against 3.77 fF for sg13g2_dfrbp_1. ``benches/clock_load_study.py`` sized the clocked devices before the layout. Its run of 2026-12-20 on the schematic before this change (about 70 minutes on 8 cores, every ngspice session with one thread) tried, each on its own: every clocked head or foot of the data path at half width, the second stage of each buffer apart from the first; the keepers' clocked N3 and P5 0.50 um long; and each buffer with one clocked device shared by its two stages, its keepers acting on the buffer's nets themselves at 0.15/0.30 um and at 0.30/0.13 um. Then it put together the changes that passed and drew less energy at 5 % than the present schematic: those within the clock-to-Q bound (``together``), all of them (``together_any_delay``), and every clocked device at half width (``together_all_half``).

Each variant's columns: the CLK pin as charge over swing of one rising ramp from an ideal source with D low and no stored value changing, as ``benches/energy.sp`` measures it; energy per bit at 5 %, 15 % and 50 % data activity from ``benches/energy.sp`` (the ratio is over sg13g2_dfrbp_1 with the same drivers, data and load); clock-to-Q of the four arcs at 0.0966 ns on CLK and 23.4 fF on Q, in ps; setup and hold against each clock edge, the larger of D rising and falling, where clock-to-Q has grown by 10 %, in ps; the stored edges the function bench got wrong at the keeper design corners; the nets that float at switch level ("-" where the switch-level walk did not settle); the transistors and their summed width; and the hold and write figures that ``signoff sim --schematic`` printed at the two CI corners and the make-corners corners, with its verdict. All but the last two columns are at typ_1p20V_25C. sg13g2_dfrbp_1 gave 280 ps (CLK rise, Q rise) and 249 ps (Q fall) at the same point.

============================= ======== ============ ========= ========== ========== ============ ============ ============ ============
variant                       CLK (fF) 5 % (fJ/bit) ratio 5 % ratio 15 % ratio 50 % rise, Q rise rise, Q fall fall, Q rise fall, Q fall
============================= ======== ============ ========= ========== ========== ============ ============ ============ ============
present                       10.24    13.7         0.46      0.50       0.75       204          258          305          218
narrow_P3                     9.58     13.3         0.45      0.48       0.75       204          258          324          218
narrow_P3b                    9.54     13.2         0.44      0.48       0.74       204          259          305          218
narrow_N4                     9.73     13.2         0.44      0.48       0.73       205          269          305          218
narrow_N4b                    9.77     13.3         0.45      0.48       0.74       254          258          306          215
narrow_N5                     9.73     13.5         0.45      0.49       0.76       204          283          305          218
narrow_N5b                    9.76     13.4         0.45      0.48       0.74       205          259          306          218
narrow_P6                     9.58     13.3         0.45      0.48       0.74       204          258          422          219
narrow_P6b                    9.54     13.2         0.44      0.48       0.74       201          259          305          276
keeper_clock_long             10.79    14.2         0.48      0.51       0.77       205          259          305          218
shared_upper_master_0.15_0.30 8.93     14.5         0.49      0.52       0.94       204          258          295          218
shared_upper_master_0.30_0.13 8.93     18.0         0.60      0.64       1.35       204          258          297          218
shared_upper_slave_0.15_0.30  9.27     19.9         0.67      0.81       1.37       215          257          304          220
shared_upper_slave_0.30_0.13  9.27     27.1         0.91      1.17       2.06       242          267          308          222
shared_lower_master_0.15_0.30 9.27     19.1         0.64      0.78       1.33       205          244          303          218
shared_lower_master_0.30_0.13 9.27     25.8         0.87      1.12       1.99       205          280          300          218
shared_lower_slave_0.15_0.30  8.93     15.7         0.53      0.56       1.09       205          256          286          223
shared_lower_slave_0.30_0.13  8.93     19.4         0.65      0.68       1.53       208          256          441          228
together                      6.90     11.1         0.37      0.41       0.68       248          292          308          271
together_any_delay            6.25     10.6         0.36      0.39       0.67       248          292          326          271
together_all_half             5.60     10.1         0.34      0.38       0.66       247          291          436          271
============================= ======== ============ ========= ========== ========== ============ ============ ============ ============

============================= ========== ========== ========= ========= =========== ======== === ====== ============ ========= ================
variant                       setup rise setup fall hold rise hold fall wrong edges floating MOS W (um) hold (% VDD) write (%) hold/write
============================= ========== ========== ========= ========= =========== ======== === ====== ============ ========= ================
present                       180        159        75        82        0           0        46  23.30  0.52         13.65     met/met
narrow_P3                     180        159        75        110       0           0        46  22.82  0.21         13.82     met/met
narrow_P3b                    216        159        75        82        0           0        46  22.82  0.55         13.65     met/met
narrow_N4                     180        159        75        82        0           0        46  23.00  0.52         13.64     met/met
narrow_N4b                    180        159        75        82        0           0        46  23.00  0.51         14.22     met/met
narrow_N5                     173        173        96        82        0           0        46  23.00  0.54         13.66     met/met
narrow_N5b                    180        188        75        82        0           0        46  23.00  0.47         13.78     met/met
narrow_P6                     180        159        75        96        2           0        46  22.82  0.51         -         met/not measured
narrow_P6b                    180        159        75        82        0           0        46  22.82  0.52         13.71     met/met
keeper_clock_long             173        159        75        89        0           0        46  23.30  0.52         13.67     met/met
shared_upper_master_0.15_0.30 180        166        75        54        0           -        45  22.34  31.70        13.66     missed/met
shared_upper_master_0.30_0.13 188        166        75        61        0           -        45  22.64  41.71        13.59     missed/met
shared_upper_slave_0.15_0.30  180        159        75        89        0           0        45  22.70  50.20        13.31     missed/met
shared_upper_slave_0.30_0.13  195        159        75        89        0           0        45  23.00  41.06        13.55     missed/met
shared_lower_master_0.15_0.30 180        180        54        82        0           -        45  22.70  48.09        13.35     missed/met
shared_lower_master_0.30_0.13 173        216        82        82        0           -        45  23.00  52.93        12.83     missed/met
shared_lower_slave_0.15_0.30  180        166        75        82        0           -        45  22.34  39.32        11.26     missed/met
shared_lower_slave_0.30_0.13  180        152        75        96        0           -        45  22.64  23.25        30.92     missed/met
together                      216        188        96        82        0           0        46  21.14  0.44         14.44     met/met
together_any_delay            216        188        96        110       0           0        46  20.66  0.50         14.29     met/met
together_all_half             216        188        96        124       2           0        46  20.18  0.48         -         met/not measured
============================= ========== ========== ========= ========= =========== ======== === ====== ============ ========= ================

Every shared form missed the hold row, by 23 % to 53 % of VDD: while the shared device is off, the two stages join through it and their keepers fight. Half-width P6 stored 2 edges wrongly and its write bench found no edge at mos_fs, -40 C; half-width P3 slowed the CLK-fall arc to 324 ps. Longer keeper clock devices added gate area to CLK.

The study picks the variant with the least energy per bit at 5 % among those that pass every bench and whose slowest arc is at most 1.1 times sg13g2_dfrbp_1's slowest (308 ps). It picked ``together``: P3b and P6b at 0.48 um, and N4, N4b, N5 and N5b at 0.30 um, which the schematic now has. Its CLK pin is 6.90 fF, 1.83 times sg13g2_dfrbp_1's 3.77 fF (the goal is at most twice), and it stores a bit at 5 % activity for 0.37 times the kit flip-flop's energy (the goal is at most 0.40). Its slowest arc, CLK falling with Q rising, is 308 ps against 305 ps before; its setup grew to 216 ps on the rising edge and 188 ps on the falling edge. ``tests/test_clock_load_study.py`` runs the study's measurements on plain capacitors (the pin within 5 %) and on sg13g2_dfrbp_1 against the kit's Liberty (clock-to-Q within 6 %, setup and hold within 20 ps), and its choice on made-up variants.

Energy
------

``benches/energy.sp`` compares wi_detff_1 at a 100 MHz clock with the kit's sg13g2_dfrbp_1 at 200 MHz, so that both store 200 Mb/s. Both take the same fixed-seed sequence of 100 bits at each data activity. CLK and D of each cell come from sg13g2_buf_1 buffers, and Q of each carries 5 fF. The energy per bit counts the cell's supply and the energy that each buffer draws beyond an unloaded twin with the same input. The clock-load study ran it on the chosen schematic at typ_1p20V_25C, 25 C, on 2026-12-20:

========== ======================= ======================= ============
activity   wi_detff_1 (fJ per bit) sg13g2_dfrbp_1 (fJ/bit) ratio
========== ======================= ======================= ============
5 %        11.1                    29.8                    0.37
15 %       12.6                    30.8                    0.41
50 %       28.3                    41.6                    0.68
========== ======================= ======================= ============

The same run measures each cell's CLK pin charge over one rising ramp from an ideal source: 6.87 fF for wi_detff_1 and 3.77 fF for sg13g2_dfrbp_1 (the study's own pin deck gave 6.90 fF). One rising edge every two bits at 1.2 V then gives 6.87 fF x 1.44 V2 / 2 = 4.94 fJ per bit for wi_detff_1, against 5.43 fJ measured at the clock buffer, and one edge every bit gives 5.42 fJ for sg13g2_dfrbp_1, against 5.89 fJ. Both agree within 10 %, the buffer's own switching being the rest. At 5 % activity the clock is 5.43 of wi_detff_1's 11.1 fJ per bit, now less than the kit flip-flop's 5.89 fJ.

These figures are from the schematic. signoff's stretch rows energy_ratio_a05, energy_ratio_a15 and energy_ratio_a50 will measure the extracted cell once the layout exists.

Layout
------

The layout is not drawn yet. The cell template now allows inner Metal1 anywhere between the rails at the kit's width and spacing (``strap m1 y=``, ``gate NET COLUMN y=``) and horizontal Metal2 straps (``strap m2 track``), and CLK is planned on one horizontal Metal2 strap with a Via1 on a 0.29 um by 0.32 um pad at each clocked gate. What is still open is a column order whose nets fit the Metal1 lines across the cell.

The 46 devices pair into 23 gate columns with a p device above an n device on one gate net, or on a split gate. ``benches/detff_columns.py`` holds three such orders, checks that each holds exactly the schematic's 46 devices, and counts, for every column, the signal nets that must pass it (nets with a terminal on both sides and none in the column) against the Metal1 lines that fit. Six lines fit at the 0.34 um pitch between an n contact and a p contact that each keep one contact at the rail side of their row (1.02 um to 2.72 um). Four fit at a column whose net is contacted in both rows and reaches its other columns on a line from each row, and none where such a net has no other column, because its Metal1 then joins the rows across the middle. The count leaves out the order in which the nets' own column Metal1 must cross the lines, so a column that fits may still need a dogleg.

``.venv/bin/python benches/detff_columns.py`` gave, on 2026-12-20:

=============== ================================================ ========== =========================================
order           columns                                          CLK strap  column most short
=============== ================================================ ========== =========================================
clock_together  the four clocked buffer blocks side by side,     8.16 um    9 nets over the MIDb diffusion of PMB and
                each with its clocked column in the middle,                 NMB, where 4 fit; 10 over the clock
                the master keepers beyond them                              column P5/N3, where 6 fit
keepers_between the master keepers between the two master blocks 10.71 um   6 nets over the MIDb diffusion of PMB and
                                                                            NMB, where 4 fit; 7 over P16/N14 and
                                                                            P5/N3, where 6 fit
regions         each master with its own keepers, then both      12.75 um   none short: at most 5 nets over a
                slaves with theirs and the output inverter                  column where 6 fit
=============== ================================================ ========== =========================================

The CLK strap lengths are the distance between the outer clocked gates at the contacted pitch, without the 0.06 um that each dogboned or unequal diffusion adds. In the first two orders every master keeper ties a first-stage node (hx, fxn, X, Xn) to a second-stage node or its inverted copy (MID, MIDn, MIDb, MIDnb), and up to ten of these nets pass the keeper columns. The keeper columns of the ``keepers_between`` order:

============ ==================== ======== ===== ==============================
column       devices              pass     fit   nets
============ ==================== ======== ===== ==============================
0.77 um      PMNB over NMNB       1        6     Db
3.83 um      PKX over NKX         3        6     MIDnb X Xn
4.33 um      PKM over NKM         4        6     MID MIDn X Xn
5.36 um      P17 over N15         6        6     MID MIDn X Xn fmn hm
5.87 um      P16 over N14         7        6     MIDb X Xn fmn hm k5 kf
6.88 um      P5 over N3           7        6     MID MIDb MIDn X Xn fmn hm
7.39 um      PMB over NMB         6        6     MIDb MIDn X Xn fmn hm
14.54 um     PKY over NKY         2        6     Y fy
15.04 um     PKYN over NKYN       2        6     Y fy
============ ==================== ======== ===== ==============================

and of the ``regions`` order, which fits everywhere:

============ ==================== ======== ===== ==============================
column       devices              pass     fit   nets
============ ==================== ======== ===== ==============================
0.77 um      PMNB over NMNB       1        6     Db
1.78 um      P17 over NKM         4        6     Db MIDn fmn k5
3.83 um      P5 over N5           5        6     Db MIDn Xn fxn k5
4.33 um      P16 over NKX         3        6     Db Xn fxn
6.38 um      PKX over N14         3        6     MIDn X hx
6.88 um      P3 over N3           5        6     MID MIDn X hx kf
7.91 um      PKM over N15         4        6     MID MIDn X hm
9.95 um      PMB over NMB         2        6     MIDb MIDn
11.47 um     PKY over NKY         3        6     MIDn Y fy
16.57 um     PKYN over NKYN       0        6
============ ==================== ======== ===== ==============================

The ``regions`` order keeps every inner net of a master (X, hx, hm, kf, MIDb and their mirrors) inside that master, so only Db, MID, MIDn and QT cross between regions. It spreads the clocked gates over six columns from 3.83 um to 16.57 um, and its CLK strap is 12.75 um long. That conflicts with the clock-load budget. The devices give 4.87 fF (below) and the wiring about 0.2 fF a clocked column and 0.11 fF a um of strap, so the ``regions`` order is expected near 4.87 + 1.2 + 1.4 = 7.5 fF, 2.25 times the extracted sg13g2_dfrbp_1, and even the ``clock_together`` order, which cannot be wired, near 6.8 fF, 2.04 times. Both estimates are from the figures below and the plan's per-column and per-um allowances, not from a drawn cell.

CLK pin
~~~~~~~

``benches/clock_pin.py`` measures the charge into CLK over one rising 0.1 ns ramp from an ideal source, with D held low, divided by VDD, at typ_1p20V_25C. The extracted netlists that ``signoff extract`` writes set ``pre_layout=0`` on every device, which leaves out the overlap allowance of the schematic models. Its runs of 2026-12-20 gave:

========================================================= =============== ========
netlist                                                   device models   CLK (fF)
========================================================= =============== ========
sg13g2_dfrbp_1, ``signoff extract signoff/wistick.toml    pre_layout=0    3.317
sg13g2_dfrbp_1``
wi_detff_1 schematic (``wistick build wi_detff_1          pre_layout=1    6.905
--schematic``)
the same netlist with ``pre_layout=0`` added to every     pre_layout=0    4.868
device
========================================================= =============== ========

The limit of twice the extracted kit flip-flop is 6.63 fF. The ten clocked gates alone were also computed by hand: each gate's width times the gate charge per um of width that a 0 V to 1.2 V ramp gives a single device of the same length with ``pre_layout=0`` (nmos 1.275 fF/um at 0.13 um and 2.812 fF/um at 0.30 um with source, drain and bulk at 0 V; pmos 0.919 fF/um and 2.475 fF/um with them at VDD, as the clocked heads sit). N4, N4b, N5 and N5b give 1.53 fF, N3 0.42 fF, P3 and P6 1.76 fF, P3b and P6b 0.88 fF and P5 0.37 fF, 4.97 fF in all, 2.1 % above the simulated 4.868 fF. The same product with the oxide capacitance alone (15.4 fF/um2 for the nmos and 17.5 fF/um2 for the pmos, from ``toxo`` and ``epsroxo`` of the kit's ``sg13g2_moslv_parm.lib``) gives 10.5 fF, because the gate stays below inversion for much of the ramp. The extracted wi_detff_1 comes with its layout.
