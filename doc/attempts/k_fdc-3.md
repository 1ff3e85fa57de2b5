# k_fdc, attempt 3

What changed: the DAC's drains were taken off IBN. With the diode connection they sit at
IBN, one NMOS gate-source voltage up (0.42, 0.455 and 0.486 V at ss for ICP = 16, 20
and 24), which leaves the bits 0.245 to 0.18 V against the master's 0.34 V. A static copy
of the bias (switched capacitor replaced by its mean resistance, pump sinking into VC held
at 0.45 V) put the loss in the DAC alone: its current against the master's fell to 0.955,
0.924 and 0.881 at ss, while the NMOS mirror to the pump held 0.983 at every code.

Three ways were first tried in that static copy, none enough:
- Wider or shorter DAC devices at the same current. Four times the fins at l = 100 nm
  left 0.96 to 0.91 at ss from ICP = 16 to 24, and lifted REFG beyond what the reference
  amplifier drives (SREF 13 mV off VRL).
- A turn-around (DAC into a wide NMOS diode, then a wide PMOS mirror into NDIODEN).
  The PMOS output still sees VDD − IBN, and at these lengths the current moves about
  1 % for every 10 mV of drain voltage, so the ratio fell from 1.02 to 0.91.
- A resistor in the master's drain to lower its drain voltage towards the DAC's. It
  shifts every code alike and leaves the 10 % slope at ss.

The design carried through the benches was a drain regulator. The cascode NDIODECASN's drain (DACOUT) took the
DAC's drains, NDIODEN's gate was driven by an amplifier that holds DACOUT at VRL, so each
bit copies the master at the master's own drain voltage. The amplifier was an NMOS pair
(nmos_slvt, l = 60 nm, 8 fins) on a 10 kΩ tail with a PMOS mirror load (pmos_lvt,
l = 100 nm, 16 fins), and 200 fF in series with 5 kΩ from IBN to DACOUT split its poles.
A code step then settles to 1 % in about 8 ns, so the bias bench read ICP = 16 and 24 in
the third full period after their step. The static copy gave 0.996, 0.999 and 1.000 at
ss for ICP = 16, 20 and 24.

Figures, transistor schematic (ASAP7 BSIM-CMG, ideal passives, estimated wire loads),
bias and cp benches, before (k_fdc-2) and with the regulator:

| figure | tt before | tt | ss before | ss | ff before | ff | limit |
|---|---|---|---|---|---|---|---|
| k at ICP = 20 (DN drop) | 0.957 | 0.984 | 0.910 | 0.998 | 0.955 | 0.967 | 0.9–1.05 |
| k at ICP = 16 | 0.972 | 0.990 | 0.950 | 1.005 | 0.965 | 0.970 | |
| k at ICP = 24 | 0.934 | 0.966 | 0.852 | 0.974 | 0.939 | 0.960 | |
| k from the UP rise, ICP = 20 | 0.948 | 0.971 | 0.881 | 0.965 | 0.952 | 0.955 | |
| bias power (µW) | 148.4 | 160.5 | 129.3 | 150.2 | 161.2 | 173.6 | |
| Icp error over the VC trajectory (%) | 6.05 | 6.14 | 17.94 | 19.91 | 3.80 | 3.81 | 2 |

Runs: `signoff sim signoff/pll.toml bias --corner tt` (and `ss`, `ff`), and `cp` at the
three corners, in the tree of the commit that added the regulator.

k stayed within 0.96–1.005 at every corner and code, against 0.852–0.972 before. The
remaining fall of about 3 % from ICP = 16 to 24 at ss is in the pump's switching, not the
bias: it is there with the regulator, where the static ratio is flat. But the pump's
current at ss rose by 10 % to the value k calls for, and its sourcing path leaves
saturation sooner at VC = 0.50 V (42.7 µA against 53.3 µA at 0.32 V), so cp_err at ss
went from 17.9 % to 19.9 % (tt 6.05 to 6.14 %, ff 3.80 to 3.81 %). The row cp_err must not get worse, so the regulator was
taken out again and atc_bias is unchanged. k at ICP = 24 and ss stays at 0.852.

The two rows meet in the pump's sourcing compliance: k at ICP = 24 and ss needs the
current that the pump cannot source at VC = 0.50 V. The regulator can go back in once
atc_cp sources 53 µA at 0.50 V and ss, or if cp_err may be traded for k at ICP = 24.
