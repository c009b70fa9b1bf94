wi_detff
========

wi_detff is a dual-edge D flip-flop. Q takes the value of D at every rising and every falling edge of CLK, so that a register clocked at half the frequency of a single-edge one moves the same data. It follows the single-transistor-clocked TSPC design of A Novel Energy-Efficient Approach for RT-Free TSPC Dual-Edge Triggered Flip-Flops Using STC (Sections 3.1 and 3.2), re-sized for SG13G2 at 1.2 V. Only CLK is used, and no inverted clock is made inside the cell. This page covers the schematic. The layout and the Liberty views come later.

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
P3b       pmos         0.96   0.13  clocked head of the MID stage
P2, N2    pmos, nmos   0.96,  0.13  MID stage of the upper master
                       0.50
N4        nmos         0.60   0.13  clocked foot of the Y stage (paper N4)
P7, N7    pmos, nmos   0.80,  0.13  Y stage of the upper slave
                       0.60
N4b       nmos         0.60   0.13  clocked foot of the QT stage
P8, N8    pmos, nmos   0.80,  0.13  upper slave's driver of QT
                       0.60
N5, N5b    nmos        0.60   0.13  clocked feet of the lower master (paper N5)
N9, P9    nmos, pmos   0.60,  0.13  Xn stage
                       0.80
N10,      nmos, pmos   0.60,  0.13  MIDn stage
P10                    0.80
P6, P6b    pmos        0.96   0.13  clocked heads of the lower slave (paper P6)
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
   The paper shares one clocked device between the two stages of each master and slave. While that device is off, the shared head or foot joins the two stages: in the upper master, P1 and P2 connect MID to X through the head when Db and X are low, and in the upper slave N7 and N8 connect Y to QT through the foot while the lower slave drives QT. Each stage now has its own clocked device (P3 and P3b, N4 and N4b, N5 and N5b, P6 and P6b), which gives ten clocked gates in all with the keepers' N3 and P5. ``benches/shared_clock_study.py`` runs a copy of the schematic with one shared clocked device in each master and slave and the same keepers. Its run of 2026-12-19 at typ_1p20V_25C and 25 C stored 4 of 32 edges wrongly in the function bench and gave a hold figure of 100 % of VDD.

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

signoff runs the hold and write decks as [[bench]] entries. Until wi_detff_1 is drawn, its [[cell]] has no layout, and signoff holds the schematic (``build/views/cdl/wi_detff_1.cdl``) to the locked rows in the items ``hold/schematic`` and ``write/schematic``; the rows themselves stay open in ``signoff/pending`` until the extracted netlist exists. ``signoff run signoff/wistick.toml`` runs them at the two CI corners, and ``make corners`` runs ``signoff/wistick_corners.toml``, which adds ff at 1.32 V and -40 C, ss at -40 C, tt at 125 C, and mos_sf and mos_fs at 1.08 V, -40 C and 125 C. The locked hold row is run at 25 C and 125 C at every corner, whatever the corner's own temperature, so hold at -40 C is not part of it. The figures below are from ``spec/values.csv`` of ``make corners`` on 2026-12-20 from the sources of this commit; the two CI corners gave the same values in ``signoff run signoff/wistick.toml``.

================ ======= ================ ================ ==================
corner           models  hold at 25 C     hold at 125 C    write (% of phase)
                         (% of VDD)       (% of VDD)
================ ======= ================ ================ ==================
typ_1p20V_25C    mos_tt  0.15             0.09             7.6
slow_1p08V_125C  mos_ss  0.28             0.36             10.8
fast_1p32V_m40C  mos_ff  0.06             0.05             5.2
slow_1p08V_m40C  mos_ss  0.28             0.36             11.4
typ_1p20V_125C   mos_tt  0.15             0.09             7.5
sf_1p08V_m40C    mos_sf  0.46             0.15             8.1
sf_1p08V_125C    mos_sf  0.46             0.15             7.9
fs_1p08V_m40C    mos_fs  0.52             0.26             13.7
fs_1p08V_125C    mos_fs  0.52             0.26             10.3
================ ======= ================ ================ ==================

The limits are 10 % of VDD for hold and 50 % of the phase for write. The write figure is taken at the corner's own temperature.

The hold deck sets reltol to 1e-4. Over the 2 ms stop ngspice takes steps of up to 2 us, and at its default of 1e-3 a driven node drifts: at mos_ss, 1.08 V and 25 C the figure was 5.63 % of VDD at 1e-3, 0.28 % at 1e-4, 0.011 % at 1e-5 and 0.0019 % at 1e-6, and at 1e-3 MIDb, an inverter output, sat 54 mV above VDD. These four runs were made on 2026-12-20 from signoff's deck of that point, with only the reltol option changed. 1e-4 is the characteriser's tolerance; the figure it leaves is at most 0.3 % of VDD of numerical drift against a limit of 10 %.

``make function`` runs the function bench on the schematic at the keeper design corners and fails when a stored edge is wrong; no locked row holds the function bench, and once the layout exists signoff's logic check holds the cell. ``make benches`` prints the hold and write figures of the schematic at the same corners for studies, and judges none.

The keeper fault ``tests/faults/detff_no_keeper.patch`` deletes N15 and PKM. It is a [[fault]] entry of ``signoff/wistick.toml``, and signoff plants it in a copy of the project, rebuilds the CDL and expects ``spec:hold/schematic`` to fail. ``tests/test_faults.py`` applies it to a copy of the schematic and finds MID floating at switch level. On 2026-12-20, ``signoff sim signoff/wistick.toml hold --schematic`` on a patched copy gave a hold figure of 100 % to 100.39 % of VDD at all four points (both CI corners at 25 C and 125 C), against 0.09 % to 0.36 % unpatched.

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

At 0.13 um a minimum keeper wins against its writer at mos_fs, 1.08 V and -40 C, so a net never reaches its new rail and the stored value is lost. 0.15/0.30 passes at every keeper corner with the write well inside its limit, and a longer keeper holds a struck node with less current, so 0.15/0.30 is kept on the schematic. A 0.15 um diffusion cannot hold a contact, whose least Activ width is 0.30 um. The layout must therefore either widen the diffusion at each keeper contact or use 0.30 um keepers, which need about 1 um of length for the same margin.

Energy
------

``benches/energy.sp`` compares wi_detff_1 at a 100 MHz clock with the kit's sg13g2_dfrbp_1 at 200 MHz, so that both store 200 Mb/s. Both take the same fixed-seed sequence of 100 bits at each data activity. CLK and D of each cell come from sg13g2_buf_1 buffers, and Q of each carries 5 fF. The energy per bit counts the cell's supply and the energy that each buffer draws beyond an unloaded twin with the same input. ``make energy`` ran it on the schematic at typ_1p20V_25C, 25 C, on 2026-12-19:

========== ======================= ======================= ============
activity   wi_detff_1 (fJ per bit) sg13g2_dfrbp_1 (fJ/bit) ratio
========== ======================= ======================= ============
5 %        13.7                    29.8                    0.46
15 %       15.3                    30.8                    0.50
50 %       31.3                    41.6                    0.75
========== ======================= ======================= ============

The clock pin is the largest share at low activity. The same run measures each cell's CLK pin charge over one rising ramp from an ideal source: 10.3 fF for wi_detff_1 and 3.74 fF for sg13g2_dfrbp_1. One rising edge every two bits at 1.2 V then gives 10.3 fF x 1.44 V2 / 2 = 7.43 fJ per bit for wi_detff_1, against 7.96 fJ measured at the clock buffer, and one edge every bit gives 5.39 fJ for sg13g2_dfrbp_1, against 5.91 fJ. Both agree within 10 %. The ten clocked gates of wi_detff_1 present almost three times the clock load of the kit's flip-flop, and at 5 % activity the clock pin is 7.96 of its 13.7 fJ per bit. Its clock toggles half as often, and the rest of its energy per bit is about a quarter of sg13g2_dfrbp_1's at that activity.

These figures are from the schematic. signoff's stretch rows energy_ratio_a05, energy_ratio_a15 and energy_ratio_a50 will measure the extracted cell once the layout exists.
