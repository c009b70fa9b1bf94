wi_detff
========

wi_detff is a dual-edge D flip-flop. Q takes the value of D at every rising and every falling edge of CLK, so that a register clocked at half the frequency of a single-edge one moves the same data. It follows the single-transistor-clocked TSPC design of A Novel Energy-Efficient Approach for RT-Free TSPC Dual-Edge Triggered Flip-Flops Using STC (Sections 3.1 and 3.2), re-sized for SG13G2 at 1.2 V. Only CLK is used, and no inverted clock is made inside the cell. This page covers the schematic, the drawn layout and its CLK pin. The Liberty and Verilog views come later.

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

signoff runs the hold and write decks as [[bench]] entries on the netlist that ``signoff extract`` writes from the drawn cell (Layout, below). ``signoff run signoff/wistick.toml`` runs them at the two CI corners, and ``make corners`` runs ``signoff/wistick_corners.toml``, which adds ff at 1.32 V and -40 C, ss at -40 C, tt at 125 C, and mos_sf and mos_fs at 1.08 V, -40 C and 125 C. The locked hold row is run at 25 C and 125 C at every corner, whatever the corner's own temperature, so hold at -40 C is not part of it. The figures below, for the extracted cell, are from ``spec/values.csv`` of ``make corners`` on 2026-12-20; the schematic gave 0.06 % to 0.44 % of VDD for hold and 5.3 % to 14.4 % of the phase for write at the same points before the layout existed.

================ ======= ================ ================ ==================
corner           models  hold at 25 C     hold at 125 C    write (% of phase)
                         (% of VDD)       (% of VDD)
================ ======= ================ ================ ==================
typ_1p20V_25C    mos_tt  0.27             0.19             10.6
slow_1p08V_125C  mos_ss  0.46             0.28             16.4
fast_1p32V_m40C  mos_ff  0.08             0.05             6.9
slow_1p08V_m40C  mos_ss  0.46             0.28             15.8
typ_1p20V_125C   mos_tt  0.27             0.19             11.0
sf_1p08V_m40C    mos_sf  0.28             0.08             12.0
sf_1p08V_125C    mos_sf  0.28             0.08             12.9
fs_1p08V_m40C    mos_fs  0.35             0.24             16.9
fs_1p08V_125C    mos_fs  0.35             0.24             14.6
================ ======= ================ ================ ==================

The limits are 10 % of VDD for hold and 50 % of the phase for write. The write figure is taken at the corner's own temperature.

The hold deck sets reltol to 1e-4. Over the 2 ms stop ngspice takes steps of up to 2 us, and at its default of 1e-3 a driven node drifts: at mos_ss, 1.08 V and 25 C the figure was 5.63 % of VDD at 1e-3, 0.28 % at 1e-4, 0.011 % at 1e-5 and 0.0019 % at 1e-6, and at 1e-3 MIDb, an inverter output, sat 54 mV above VDD. These four runs were made on 2026-12-20 from signoff's deck of that point, on the schematic before the clock-load study changed its clocked widths, with only the reltol option changed. 1e-4 is the characteriser's tolerance; the figure it leaves is at most 0.3 % of VDD of numerical drift against a limit of 10 %.

``make function`` runs the function bench on the schematic at the keeper design corners and fails when a stored edge is wrong; no locked row holds the function bench, and signoff's logic check will hold the cell once its Verilog view exists. ``make benches`` prints the hold and write figures of the schematic at the same corners for studies, and judges none.

The keeper fault ``tests/faults/detff_no_keeper.patch`` deletes N15 and PKM from the schematic and from the stick diagram, whose MID keeper block it leaves empty, so that the patched copy still passes LVS. It is a [[fault]] entry of ``signoff/wistick.toml``: signoff plants it in a copy of the project, rebuilds the layout and expects ``spec:hold`` to fail on the extracted cell, whose probed nets the compiler labels in the top cell. Its run of 2026-12-20 caught it with a hold figure of 43.0 % to 100.0 % of VDD at the four points (both CI corners at 25 C and 125 C), against 0.19 % to 0.46 % unpatched. ``tests/test_faults.py`` applies it to a copy of the schematic and finds MID floating at switch level.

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

signoff runs it as a command bench on the extracted cell. In CI the cases run in step, sixteen strikes to a
transient, and a case is dropped once its bracket's lower end reaches the least charge found so far, so that CI pays
for the least charge only; it prints ``qcrit.least_fc`` for the stretch row qcrit (at least 10 fC). The signoff run
of 2026-12-20 on the extracted cell gave 9.65 fC at both CI corners, on MID with 0 stored in the high phase, below
the stretch row's 10 fC; the row gates nothing, and ``plan:stretch:qcrit`` stands in ``signoff/pending`` with the
figure. On the schematic, before the layout existed, the same bench gave 6.66 fC at typ_1p20V_25C and 5.55 fC at
slow_1p08V_125C. The table below is of the schematic.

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

The dual-edge cell is meant to cut clock power, and the schematic's CLK pin ate the saving: 10.24 fF against 3.77 fF for sg13g2_dfrbp_1. ``benches/clock_load_study.py`` sized the clocked devices before the layout. Its run of 2026-12-20 on the schematic before this change (about 70 minutes on 8 cores, every ngspice session with one thread) tried, each on its own: every clocked head or foot of the data path at half width, the second stage of each buffer apart from the first; the keepers' clocked N3 and P5 0.50 um long; and each buffer with one clocked device shared by its two stages, its keepers acting on the buffer's nets themselves at 0.15/0.30 um and at 0.30/0.13 um. Then it put together the changes that passed and drew less energy with the sequence drawn at 5 % than the present schematic: those within the clock-to-Q bound (``together``), all of them (``together_any_delay``), and every clocked device at half width (``together_all_half``).

Each variant's columns: the CLK pin as charge over swing of one rising ramp from an ideal source with D low and no stored value changing, as ``benches/energy.sp`` measures it; energy per bit from ``benches/energy.sp`` for its sequences drawn at 5 %, 15 % and 50 % data activity, which change D at 11, 14 and 45 of their 99 bit boundaries and name the columns 11/99, 14/99 and 45/99 (the ratio is over sg13g2_dfrbp_1 with the same drivers, data and load); clock-to-Q of the four arcs at 0.0966 ns on CLK and 23.4 fF on Q, in ps; setup and hold against each clock edge, the larger of D rising and falling, where clock-to-Q has grown by 10 %, in ps; the stored edges the function bench got wrong at the keeper design corners; the nets that float at switch level ("-" where the switch-level walk did not settle); the transistors and their summed width; and the hold and write figures that ``signoff sim --schematic`` printed at the two CI corners and the make-corners corners, with its verdict. All but the last two columns are at typ_1p20V_25C. sg13g2_dfrbp_1 gave 280 ps (CLK rise, Q rise) and 249 ps (Q fall) at the same point.

============================= ======== ============== =========== =========== =========== ============ ============ ============ ============
variant                       CLK (fF) 11/99 (fJ/bit) ratio 11/99 ratio 14/99 ratio 45/99 rise, Q rise rise, Q fall fall, Q rise fall, Q fall
============================= ======== ============== =========== =========== =========== ============ ============ ============ ============
present                       10.24    13.7           0.46        0.50        0.75        204          258          305          218
narrow_P3                     9.58     13.3           0.45        0.48        0.75        204          258          324          218
narrow_P3b                    9.54     13.2           0.44        0.48        0.74        204          259          305          218
narrow_N4                     9.73     13.2           0.44        0.48        0.73        205          269          305          218
narrow_N4b                    9.77     13.3           0.45        0.48        0.74        254          258          306          215
narrow_N5                     9.73     13.5           0.45        0.49        0.76        204          283          305          218
narrow_N5b                    9.76     13.4           0.45        0.48        0.74        205          259          306          218
narrow_P6                     9.58     13.3           0.45        0.48        0.74        204          258          422          219
narrow_P6b                    9.54     13.2           0.44        0.48        0.74        201          259          305          276
keeper_clock_long             10.79    14.2           0.48        0.51        0.77        205          259          305          218
shared_upper_master_0.15_0.30 8.93     14.5           0.49        0.52        0.94        204          258          295          218
shared_upper_master_0.30_0.13 8.93     18.0           0.60        0.64        1.35        204          258          297          218
shared_upper_slave_0.15_0.30  9.27     19.9           0.67        0.81        1.37        215          257          304          220
shared_upper_slave_0.30_0.13  9.27     27.1           0.91        1.17        2.06        242          267          308          222
shared_lower_master_0.15_0.30 9.27     19.1           0.64        0.78        1.33        205          244          303          218
shared_lower_master_0.30_0.13 9.27     25.8           0.87        1.12        1.99        205          280          300          218
shared_lower_slave_0.15_0.30  8.93     15.7           0.53        0.56        1.09        205          256          286          223
shared_lower_slave_0.30_0.13  8.93     19.4           0.65        0.68        1.53        208          256          441          228
together                      6.90     11.1           0.37        0.41        0.68        248          292          308          271
together_any_delay            6.25     10.6           0.36        0.39        0.67        248          292          326          271
together_all_half             5.60     10.1           0.34        0.38        0.66        247          291          436          271
============================= ======== ============== =========== =========== =========== ============ ============ ============ ============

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

The study picks the variant with the least energy per bit with the sequence drawn at 5 % (11 of 99 changes) among those that pass every bench and whose slowest arc is at most 1.1 times sg13g2_dfrbp_1's slowest (308 ps). It picked ``together``: P3b and P6b at 0.48 um, and N4, N4b, N5 and N5b at 0.30 um, which the schematic now has. Its CLK pin is 6.90 fF, 1.83 times sg13g2_dfrbp_1's 3.77 fF (the goal is at most twice), and with that sequence it stores a bit for 0.37 times the kit flip-flop's energy (the goal is at most 0.40). Its slowest arc, CLK falling with Q rising, is 308 ps against 305 ps before; its setup grew to 216 ps on the rising edge and 188 ps on the falling edge. ``tests/test_clock_load_study.py`` runs the study's measurements on plain capacitors (the pin within 5 %) and on sg13g2_dfrbp_1 against the kit's Liberty (clock-to-Q within 6 %, setup and hold within 20 ps), and its choice on made-up variants.

Energy
------

``benches/energy.sp`` compares wi_detff_1 at a 100 MHz clock with the kit's sg13g2_dfrbp_1 at 200 MHz, so that both store 200 Mb/s. Both take the same fixed-seed sequence of 100 bits for each data activity. CLK and D of each cell come from sg13g2_buf_1 buffers, and Q of each carries 5 fF. The energy per bit counts the cell's supply and the energy that each buffer draws beyond an unloaded twin with the same input. The clock-load study ran it on the chosen schematic at typ_1p20V_25C, 25 C, on 2026-12-20:

=============================== ======================= ======================= ============
activity                        wi_detff_1 (fJ per bit) sg13g2_dfrbp_1 (fJ/bit) ratio
=============================== ======================= ======================= ============
5 % drawn, 11 of 99 changes     11.1                    29.8                    0.37
15 % drawn, 14 of 99 changes    12.6                    30.8                    0.41
50 % drawn, 45 of 99 changes    28.3                    41.6                    0.68
=============================== ======================= ======================= ============

``benches/make_energy.py`` draws each bit from one seeded generator as a change with the activity's probability, so the share of bit boundaries at which a sequence changes D differs from its nominal activity: 11.1 %, 14.1 % and 45.5 % for the three rows. Both cells take the same sequences, so each row compares them at that share.

The same run measures each cell's CLK pin charge over one rising ramp from an ideal source: 6.87 fF for wi_detff_1 and 3.77 fF for sg13g2_dfrbp_1 (the study's own pin deck gave 6.90 fF). One rising edge every two bits at 1.2 V then gives 6.87 fF x 1.44 V2 / 2 = 4.94 fJ per bit for wi_detff_1, against 5.43 fJ measured at the clock buffer, and one edge every bit gives 5.42 fJ for sg13g2_dfrbp_1, against 5.89 fJ. Both agree within 10 %, the buffer's own switching being the rest. With the sequence drawn at 5 % the clock is 5.43 of wi_detff_1's 11.1 fJ per bit, now less than the kit flip-flop's 5.89 fJ.

These figures are from the schematic. signoff's stretch rows energy_ratio_a05, energy_ratio_a15 and energy_ratio_a50 will measure the extracted cell once the energy bench runs on it.

Layout
------

The layout is ``cells/wi_detff_1.stk``. The stick compiler draws its 77 columns into a cell of 52 sites, 24.96 um by 3.78 um (94.35 um2, signoff's ``wi_detff_1.area_um2``). That is 1.79 times sg13g2_dfrbp_1 (52.6 um2, 34 devices) and 1.93 times sg13g2_dfrbpq_1 (49.0 um2). ``wistick build wi_detff_1 --drive 2`` draws wi_detff_2 from the same diagram with a two-finger output stage; CI builds it (``make drive2``), and it is not in sign-off.

Each stage keeps its keepers beside it, so that the stack nodes they hold stay short:

======= ================================================== ===============================
columns block                                              devices
======= ================================================== ===============================
0-2     MIDnb inverter                                     PMNB NMNB
4-10    lower master, second stage, with its MIDn keeper   P10 N10 P17 NKM N5b
12-20   lower master, first stage, with its keepers        N5 P5 P16 NKX P9 N9
22-24   input inverter                                     PI NI
26-34   upper master, first stage, with its keepers        P1 N1 PKX N14 P3 N3
36-38   MID keepers                                        PKM N15
40-46   MIDb inverter and upper master, second stage       PMB NMB P3b P2 N2
48-52   upper slave, first stage, with its Y keepers       P7 N7 PKY NKY
54-58   lower slave, first stage, with its Yn keepers      P11 N11 PKYN NKYN
60-64   clocked feet and heads of both slaves' stages      P6 N4 P6b N4b
66-68   lower slave, second stage                          P12 N12
70-72   upper slave, second stage                          P8 N8
74-76   output inverter                                    PO NO
======= ================================================== ===============================

In this order the masters' clocked devices do not share columns: P3, P3b, P5, N3, N5 and N5b each sit alone in a column whose other row is empty. With the two columns that the slaves' clocked devices share, that makes eight clocked columns.

Most stages have their p and n drains in different columns on either side of the stage's input gate, and the Metal1 that joins the two drains runs past that gate. Where the gate's contact would then come within M1.b of the neighbouring column, the diagram widens the column (``widen``) and brings the input down on a Via1 from a Metal2 strap. Metal1 carries the nets inside each block. Metal2 carries these 17 horizontal straps, 15.5 um2 in all, each of them an obstruction in the LEF:

======================================= =========== ====================================================
straps                                  centre (um) use
======================================= =========== ====================================================
CLK (17.73 um)                          1.200       all eight clocked gates
MIDn (12.93 um)                         2.060       from P16 and NKX to the lower slave's input
X, Y, MID, QT (4.5 um to 6.8 um)        1.61, 2.52, an input that a stage's drains surround, or a net that
                                        2.48        crosses an inverter's output column
MIDnb (2.55 um)                         1.200       from the MIDnb inverter to P17 and NKM
fmn, fxn, kf, fy, fq (1.6 um to 3.8 um) 0.600       keeper stack nodes of the n row
k5, hx, hm, hyn, hqn (1.4 um to 2.6 um) 3.050       keeper stack nodes of the p row
======================================= =========== ====================================================

Each stack-node strap lands on at least one keeper's 0.15 um dogbone contact, whose Metal1 alone is under M1.d, so the compiler draws such a landing long along the column with the least Metal1 area and keeps it M1.b from the rail (``tests/cases/check/m2_dogbone_*.stk``). D has a strap on track 6 and CLK a short strap on track 5 over N5 and P5, away from the Metal2 that would take their access places; the compiler counts two places for D and CLK and three for Q.

The clocked columns are not together. The CLK strap is 17.7 um long, where the clock-load budget of the architecture allows about 7 um, because each master's keepers share its region and the slaves' clocks sit between the slaves. ``plan:detff:clk_strap_length`` in ``signoff/pending`` records the departure. The two planned orders that kept the clocked columns within 8.2 um and 10.7 um could not be wired: ``benches/detff_columns.py`` counts 10 and 7 nets over a column where 6 Metal1 lines fit.

The signoff run of 2026-12-20 found no violation in the kit's DRC deck, matched 46 devices and 5 ports in LVS, found no violation in abutment with every flip and the kit's cells, and passed lef and original. The extracted netlist has 28.35 fF of wiring capacitance (``wi_detff_1.wiring_fF``). ``make pinaccess`` on 2026-12-20 found every pin of wi_detff_1 reachable by OpenROAD among kit cells with the kit's tracks and with the ORFS platform's make_tracks.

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
wi_detff_1 drawn, ``signoff extract signoff/wistick.toml  pre_layout=0    12.160
wi_detff_1``
========================================================= =============== ========

The limit of twice the extracted kit flip-flop is 6.63 fF. The ten clocked gates alone were also summed in a hand calculation: each gate's width times the gate charge per um of width that a 0 V to 1.2 V ramp gives a single device of the same length with ``pre_layout=0`` (nmos 1.275 fF/um at 0.13 um and 2.812 fF/um at 0.30 um with source, drain and bulk at 0 V; pmos 0.919 fF/um and 2.475 fF/um with them at VDD, as the clocked heads sit). N4, N4b, N5 and N5b give 1.53 fF, N3 0.42 fF, P3 and P6 1.76 fF, P3b and P6b 0.88 fF and P5 0.37 fF, 4.97 fF in all, 2.1 % above the simulated 4.868 fF. The same product with the oxide capacitance alone (15.4 fF/um2 for the nmos and 17.5 fF/um2 for the pmos, from ``toxo`` and ``epsroxo`` of the kit's ``sg13g2_moslv_parm.lib``) gives 10.5 fF, because the gate stays below inversion for much of the ramp.

The drawn cell's CLK pin is 12.16 fF, 3.67 times the extracted sg13g2_dfrbp_1, so the goal of at most twice is missed, and ``plan:goal:clk_pin`` stands in ``signoff/pending`` with the figure. The capacitors on CLK in the extracted netlist add up to 7.28 fF: 1.46 fF to X, 1.07 fF to Y, 1.26 fF to VSS, 0.58 fF to VDD, 0.56 fF to MIDn and 2.35 fF to other nets. With the devices' 4.868 fF that gives 12.15 fF, against the simulated 12.16 fF. The plan's allowances, 0.11 fF for each um of strap and 0.2 fF for each clocked column, give 1.95 fF for the 17.73 um strap and 1.6 fF for the eight columns, 3.55 fF, half of the extracted wiring. They were taken for a strap with no neighbour, while the X and Y straps run beside CLK at the least Metal2 space for 10.6 um and add 2.5 fF of their own.

