# Golwen: block interfaces and shared unit devices

The contract between the leaf cells. Each cell is an xschem schematic in `cells/` whose pins
appear in the order below (xschem writes the subcircuit's ports in the order of the pin symbols
in the file). The hand-written top `cells/channel.spice` wires them; it has no devices of its own.
Figures are targets at typical (tt, 1.8 V, 27 C, trim code 4) unless a range is given; the block
benches and the channel benches measure them.

## Ports

| cell | ports, in order |
|---|---|
| `bias` | VDD VSS IREF TRIM0 TRIM1 TRIM2 TEST VCM VBPT VBPC VBNC VBG IAMP |
| `gm_int` | VDD VSS INP INN OUTP OUTN VBPT VBPC VBG VBNC VCMFB |
| `gm_damp` | VDD VSS INP INN FBP FBN OUTP OUTN VTQ VBPC VBG VBNC |
| `cmfb` | VDD VSS INP INN VCM VBPT VBPC VBG VCMFB |
| `amp_loop` | VDD VSS TEST DQP DQN BPP BPN LPP LPN VBPT IAMP VTQ VCM |
| `cint` | P N VSS |

`gm_damp` has no VCMFB port: its loads mirror a replica of its own tail unit on VTQ, so that BP's
common mode stays at VCM in test mode. gm_int, gm_damp and cmfb are drawn (`layout/`), and every
channel bench simulates them extracted.

Signs: `gm_int` and `gm_damp` source more current into OUTP when INP rises (and, in `gm_damp`,
when FBP falls): OUTP is the drain of the device whose bulk is INN (resp. FBP). The top uses
`gm_int` G2 straight (BP to LP) and G1 with its inputs crossed (LP to BP, inverting).

## Shared unit devices

Every current in the core is a multiple of one tail unit, so that the trim moves all of them
together and the ratios hold over corners.

| unit | device | where | why |
|---|---|---|---|
| tail unit | pfet_01v8 W=1 L=8, source at VDD, gate VBPT | every tail, the bias master (539 of them) | long L: matching and output resistance |
| tail cascode | pfet_01v8 W=1 L=2, gate VBPC, one above each tail unit | every tail | the tail unit and the cascode each keep V_SD >= 4 U_T at 70 C |
| load unit | two nfet_01v8 W=2 L=20 in series, source at VSS, gate VCMFB or VLQ | every output load | flicker corner under 150 Hz against the gate load on VCMFB (CM loop margin) |
| load cascode | nfet_01v8 W=1 L=2, gate VBNC, one above each load unit | every load | node conductance (R1) |
| input unit | pfet_01v8 W=40 L=4 nf=4, gate VBG, driven at its bulk, own n-well, source on the two inner diffusions | gm_int, gm_damp, cmfb sense | g_ds and junctions for the node losses, gate area for flicker |

The tail unit current follows the trim code in geometric steps of 8.5 to 9.0%: 5.96, 6.48, 7.03,
7.64, 8.32, 9.06, 9.83 and 10.71 nA for codes 0 to 7 at tt (blk_bias, schematic). TRIM0, TRIM1
and TRIM2 multiply it by about 1.087, 1.087^2 and 1.087^4; the code that the trim picks is 4 at
tt, 6 at ss_cold and 2 at ff_hot. Input units run at 1.5 tail units each.

Quiescent currents at code 4: gm_int tail 6 tail units (about 40 nA), two input units a side;
gm_damp 3 tail units of L = 8.6 a pair (two pairs), one input unit a side of each pair, and a
cross-coupled pair on BP on ten such units in series (about 1 nA); cmfb at most 8 nA in all, in
two pairs of half a tail each; bias at most 35 nA including IREF; amp_loop at most 1 nA in normal
mode.

## Bias lines

| net | what it is | target |
|---|---|---|
| VCM | common-mode reference; drives only wells, gates and the bench's input buffer | VDD - 0.55 V (0.52 to 0.57 V below VDD at the three corners, the same at every code) |
| VBG | gate of every input unit | the source of an input unit with its bulk at VCM sits 0.18 to 0.23 V above VCM over corners and codes |
| VBPT | gate of the tail units | a tail unit carries I_U(code) |
| VBPC | gate of the tail cascodes | tail unit and cascode each keep V_SD >= 0.13 V at the three corners and every code |
| VBNC | gate of the load cascodes | the load unit below sees V_DS >= 0.2 V |
| VCMFB | from `cmfb`: gate of the load units of one gm_int (G1's on BP, G2's on LP) | set by the CM loop; a replica diode of load units fed by the sense current, so no sense current turns the loads off |
| IAMP | amplitude reference current, sourced by `bias` into the pin | 0.5 IREF (5 nA x ptat) while TEST = 1, zero while TEST = 0; works for a pin voltage from 0.3 V to VDD - 0.4 V |
| VTQ | tail gate of `gm_damp` | `amp_loop` ties it to VBPT in normal mode and drives it in test mode; gm_damp's loads mirror a replica of its own tail unit on VTQ (inside the cell), so they follow it and the BP node's common mode stays at VCM in test mode |

TRIM0..2 and TEST are static CMOS levels (0 or VDD), decoded by transistor switches inside
`bias` and `amp_loop`.

## Nodes

BP (BPP, BPN): drains of G1 and of gm_damp (through the crossbar in `amp_loop`), inputs of G2,
gm_damp's FB inputs and its cross-coupled pair (a negative conductance of 4.4% of GQ that cancels
most of the drains' g_ds), the BP CMFB, `cint` and the 1 pF output load. LP: drains of G2, inputs of G1,
the LP CMFB and `cint`. Each node has 24 pF a side (differential), of which 6 pF is grounded (the
CMFB's dominant pole); BP has 1 pF more of load. Each cmfb adds a 0.2 pF MIM from each node to its
VCMFB, a feed-forward zero of the CM loop. Common mode of both nodes: VCM.
