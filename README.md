# rift-sentinel

rift-sentinel is a SKY130 standard-cell library of error-detecting sequentials, for shuttle teams that need a timing monitor on silicon without drawing cells by hand. Every cell is generated from a hand-written transistor netlist and a short placement recipe by the `rift` Python package. The generator places the transistors in two diffusion rows, draws them with its own device primitives in gdstk and connects them with an in-cell router. The same run writes the LEF, GDS, .mag and Verilog views, extracts each cell with `signoff extract`, characterises the extracted netlist in ngspice and writes Liberty and a datasheet.

## Set-up

On a fresh machine with the tools below, two commands are needed:

    make         # installs the Python packages into .venv, builds the library and runs the XOR study
    make test    # the same set-up, the unit tests, the build, the XOR study, signoff run and the router suite

`make` also refreshes the committed views (lef/, lib/, verilog/, doc/datasheets/ and the XOR study report in doc/) from build/ and the template table below, through `make views`. The other tables of this README give the figures of the runs that they name.

## Tools

| Tool | Used for |
|---|---|
| Python 3.11 or later | the `rift` package (pyproject.toml asks for 3.11) |
| signoff | the project's sign-off (`signoff run signoff/rift.toml`), extraction (`signoff extract`) and the tap bench (`signoff sim`) |
| Magic | the .mag view, written from the GDS; signoff's DRC and extraction |
| Netgen | signoff's LVS |
| KLayout | signoff's DRC, which runs the kit's KLayout deck beside Magic's rules |
| ngspice | characterisation and the XOR study |
| Icarus Verilog (iverilog, vvp) | the unit test that simulates a tapped netlist with the Verilog models |
| OpenSTA (sta) | the unit test that links a tapped netlist against the Liberty files |
| OpenROAD-flow-scripts under $FLOW_HOME | the hs cells' LEF that the router suite compares sites with |
| sky130A under $PDK_ROOT | device models, layer numbers, the kit's DRC and LVS set-up |

`signoff` is a tool the project needs and does not contain. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is printed by CI.

The Python packages are installed from PyPI into .venv: gdstk (layout database and GDS writer), numpy (used by gdstk) and pytest (unit tests). .ci/run also installs make and python3-venv from Debian, and stops at once when one of the other tools is not on PATH.

## Library

| Cell | Function | Ports | Area |
|---|---|---|---|
| rs_dff_1 | Q takes D at the rising edge of CLK | CLK, D, Q | 8.16 x 3.33 um (27.17 um2) |
| rs_edff_1 | Q takes D at the rising edge of CLK; ERR marks D that changed after the edge | CLK, D, Q, ERR | 32.64 x 3.33 um (108.69 um2) |
| rs_inv_1 | Y = !A | A, Y | 0.96 x 3.33 um (3.20 um2) |
| rs_tap_1 | well and substrate tap, no logic | VGND, VPWR | 0.48 x 3.33 um (1.60 um2) |
| rs_xor2_1 | X = A ^ B | A, B, X | 3.84 x 3.33 um (12.79 um2) |

The areas are those of each cell's boundary, as signoff's lvs check reported them (rs_dff_1.area_um2 = 27.173, rs_edff_1.area_um2 = 108.69, rs_inv_1.area_um2 = 3.1968, rs_tap_1.area_um2 = 1.5984, rs_xor2_1.area_um2 = 12.787) in the run of the Run times section. rs_xor2_1 is dpl10, the winner of the XOR study below at the library sizing. rs_dff_1 is a static master-slave flip-flop with transmission-gate latches. CLK is inverted twice inside to CLKN and CLKP, the master (M) is transparent while CLK is low and the slave (S) while CLK is high, and each latch has a clocked feedback inverter. D enters through an inverter (DN), as in the kit's dfxtp_1, so the D pin drives two gates only. Since that inverter inverts the stored value, Q is driven by an inverter from the slave's inverted node SB, and S holds Q. Fed straight into the master's transmission gate, D also charged the storage node behind it, 5.4 fF against 2.0 fF now (tt, in the Characterisation section). It takes the 17 sites of sky130_fd_sc_hs__dfxtp_1 (8.16 x 3.33 um), with the inverter at its left end beside the master. The recipe leaves one gate column with no finger in either row, which signoff/pending lists. The router suite's rt_dff keeps the netlist without the inverter. Each row cell has the supply ports VGND, VNB, VPB and VPWR in the kit's order (inputs, VGND, VNB, VPB, VPWR, outputs). Wells and substrate are not tied inside a logic cell. rs_tap_1 ties the nwell to VPWR and the substrate to VGND, so the library is tapless like the kit's. Like the kit's tapvpwrvgnd_1 it has only the ports VGND and VPWR, because its wells are tied inside, and its Verilog model holds those supplies alone. Unlike the kit, the Liberty files hold it too, with its area and supplies and marked dont_use and dont_touch, so that OpenSTA links a netlist written after tapcell with no black box. The cells still to come are listed in signoff/pending.

rs_edff_1 is the error-detecting flip-flop. It holds the netlist of rs_dff_1 as its main flip-flop, a delay line from CLKN to CLKD, a shadow latch on CLKD, the dpl10 comparator of rs_xor2_1 and an ERR latch, 71 transistors in all. The input inverter of D feeds both the master and the shadow latch, so the D pin carries the load of one flip-flop.

| Part | Nodes | Behaviour |
|---|---|---|
| main flip-flop | DN, CLKN, CLKP, M, MB, S, SB | Q takes D at the rising edge of CLK; S holds Q, and SB = !S drives Q's inverter and is the slave's inner node that the comparator reads |
| delay line | D1, D2, D3, CLKDN, CLKD | five inverters, of which the first and third pull up through two pfets in series and the second pulls down through two nfets, so CLKD rises Td after CLK and falls about six gate delays after it |
| shadow latch | H, HB | follows DN while CLKD is low and holds from the rising edge of CLKD |
| comparator | AN, BN, I, EQ | EQ = SB ^ HB, high while the main flip-flop and the shadow latch agree |
| enable | ENB, EN | EN = D1 & CLKD, where D1 is CLK two gate delays later |
| ERR latch | L, LB | transparent while EN is high, holds from its fall; ERR = !L |

D that settles before the setup of the main flip-flop reaches both, so EQ stays high and ERR low. D that changes after the rising edge of CLK but before CLKD rises reaches the shadow latch only, so the ERR latch takes the disagreement when EN opens and holds it until EN opens again in the next cycle, and a flip-flop on the same CLK captures ERR at the next rising edge. Q keeps the old value for that cycle, and the late value is lost unless the system holds D for one more cycle or replays it.

Td was sized so that EN opens only after SB and the comparator have settled for D that changes at the setup edge, with the slowest clock slew of the constraint tables (0.43 ns) and the largest Q load (60 fF). A first delay line with three devices in series in each slow stage left EN opening about 610 ps after the comparator had settled at ss, in a run of the R4 case on the schematic netlist with a 1.5 ns clock. The one drawn has two, which keeps the hold of D and the high pulse width shorter. In the `make edff` named in the Run times section the margin between the settling of SB and EQ and the opening of EN was 298 ps at tt and 505 ps at ss, least on D falling, with Td 904 ps and 1,393 ps at that slew. Before D had its input inverter and Q moved to SB, the same run gave 346 ps and 578 ps.

rs_edff_1 is routed in six segments (ERR latch and enable, delay line, shadow latch, comparator, slave, master), each by the router on its own, and ten nets join segments on met1 trunks whose tracks the recipe gives. At 68 sites it is wider than twice the tap distance, so signoff's drc finds diffusion near its middle more than 15 um from a tap, and it stands in signoff/pending until a narrower recipe routes.

## Template

Every number below comes from tech/rules.toml, the one rule table of the template. The generator, the LEF writer and this table are produced from it.

<!-- template table: generated by rift from tech/rules.toml, refreshed by make views -->
| Rule | Value |
|---|---|
| site | rs_site, 0.48 x 3.33 um |
| met1 tracks | y = 0.185 + 0.37 k, k = 0 to 8; tracks 0 and 8 lie under the rails |
| met1 rails | VGND centred on y = 0, VPWR on y = 3.33, 0.48 um wide |
| li1 rails | 0.17 um wide under each met1 rail, mcon every 0.48 um |
| gate pitch | 0.48 um, gates on site edges, diffusion contacts on site centres |
| end contacts | moved 0.025 um towards their gate |
| li1 pin grid | x = 0.24 + 0.48 k, y = 0.185 + 0.37 j, at least 2 free points a pin |
| channel li1 rows | y = 1.295 um, y = 1.665 um |
| poly contacts | each gate column's own heights, as near its n and p diffusion and its neighbours' as 0.19 um (licon.14) and 0.235 um allow, so y = 1.225 and 1.71 um beside full fingers; on the gate column or on a head in the contact column beside it |
| split columns | side by side, each takes both contacts on its own column with pads long along it, 0.54 um apart, when its fingers and those sharing their diffusion are at most 0.625 um (n) and 0.965 um (p) |
| npc | one piece a gate column, 0.09 um from its gates (npc.4) and 0.09 um from its diffusion contacts (licon.4), only in cells with a poly contact |
| nfet finger | w = 0.42 to 0.65 um, l = 0.15 um |
| pfet finger | w = 0.42 to 1 um, l = 0.15 um |
| ndiff band | y = 0.3 to 0.95 um at most |
| pdiff band | y = 2.03 to 3.03 um at most |
| channel | y = 0.95 to 2.03 um |
| nwell | y = 1.66 to 3.52 um, at least 0.84 um wide |
| nsdm and psdm | boundary at y = 1.66 um, nsdm down to -0.19 um, psdm up to 3.52 um |
| diffusion to cell side | 0.135 um at least |
| tap distance | every cell within 15 um of a tap, taps every 28.8 um |
| li1 spacing to cell side | 0.085 um, half of li.3 |
<!-- end of template table -->

Changes from the starting values of the plan, with the reason for each:

| Rule | Change | Reason |
|---|---|---|
| end contacts | moved 0.025 um towards their gate | A contact on the site centre leaves 0.115 um from diffusion to the cell side, under the 0.135 um that abutment needs. Moved in, the licon keeps 0.055 um to the gate (licon.11) and two islands on neighbouring contact columns stay 0.28 um apart (difftap.3). |
| poly contacts | each gate column's own heights, as near its n and p diffusion and its neighbours' as licon.14 and the p-side spacing allow, on the gate column with a pad long across or along it, or on a head in the contact column beside it | A head's pad comes within 0.03 um of the next gate's poly, so a gate between two gates of other nets had no contact. On its own column the pad keeps 0.24 um to both neighbouring gates. Beside full fingers the heights lie 0.19 um from the ndiff (licon.14) and 0.235 um from the pdiff (licon.9 and psdm.5a), 0.485 um apart, which holds two pads long across the column and the poly spacing (0.27 + 0.21 um). Where a finger is narrower its contact moves towards it, which a split column beside another needs. |
| split columns | side by side, each takes both contacts on its own column with pads long along it when its fingers and those sharing their diffusion are at most 0.625 um (n) and 0.965 um (p) | Pads long along the column, in poly and li1, keep the poly and li1 spacing to the same pads of the next column, but need 0.54 um between the heights (0.33 + 0.21 um). At 0.625 and 0.965 um the heights are 1.2 and 1.745 um, 0.545 um apart. The n diffusion contacts beside such a column then take one licon and the p ones two, so their li1 ends 0.26 um under and 0.305 um over the pads. A finger 5 nm wider takes one more licon, whose li1 then comes 0.09 um (n) or 0.135 um (p) from the pad, under the 0.155 um that li.3 needs at 0.07 um aside. |
| routing near the cell sides | li1, met1 and poly keep half their spacing from each side | A poly contact's li1 reaching 0.075 um from the side failed li.3 when the cell was abutted with its mirror. |
| npc | one piece a gate column, from 0.09 um above its n gates and diffusion contacts to 0.09 um below its p ones, across the cell, only in cells with a poly contact | It follows the contact heights and keeps npc.4 (0.09 um to a gate) and licon.4 (0.09 um to a diffusion contact). Each piece is 0.48 um wide, so a step between pieces is no narrower than npc.1 and npc.2 allow, and every piece spans y = 1.04 to 1.94 um at least, so the pieces join. The router offers no poly contact that the pieces do not enclose by 0.1 um. |
| inner series nodes | no diffusion contact where a node between two fingers of equal width touches nothing else | The contact column's li1 is then free for a net that crosses the channel, as in the series stacks of a three-input NAND or NOR. |
| nwell of narrow cells | grown past both sides to 0.84 um wide | rs_tap_1 is one site wide, under nwell.1. |
| implants of rs_tap_1 | psdm around the ptap and nsdm around the ntap end 0.38 um short of the logic cells' implant edge | A neighbour's implant of the same type then stays 0.38 um away (nsdm.1, psdm.1). |

## Router

The router works on the cell's own grid of half-site columns (x = 0.24 k) and met1 tracks (rows). Every resource is a piece of drawn geometry, and two resources conflict when their shapes break a spacing of the rule table.

| Layer | Resources |
|---|---|
| poly | a stub from each gate to its contact height, a vertical piece joining the two heights on a gate column, horizontal poly between neighbouring gate columns on either side, at the one of their two heights nearer that side's diffusion with a jog on the other column, and heads into the contact column beside a gate |
| licon on poly | on the gate column at either of its heights, with a poly pad long across or along the column and an li1 pad long either way that joins the nearest li1 row or carries an mcon and met1 to the nearest track; or at the end of a head, with its li1 pad |
| li1 | nodes on every column and row inside the cell, vertical runs, and horizontal runs of half a site |
| mcon and met1 | on every column and inner row, with horizontal runs of half a site and vertical jogs |

Two shapes of different nets must keep the layer's spacing. Two shapes of one net either touch or keep the spacing as well, unless a third shape of the net fills the gap between them without a notch, so a contact pad close to the net's own gate poly needs the stub between them. Each finished net is checked once more on its merged shapes, edge against facing edge, and a net that still breaks a spacing of its own goes on the miss list rather than into the layout.

Routing runs in a channel phase (left-edge order, with doglegs between two tracks) and then a maze phase with negotiated congestion. When nets are left over, the negotiation starts again up to three more times, each time with another fixed order of the nets (seeds 20261220 to 20261223), and 40 passes in each. Nothing depends on Python's hash seed, so the same netlist and recipe give the same GDS on every run. A missed net stops the cell before any view is written, and `rift cell CELL --show-router` prints the report with its miss list in that case too.

A cell too large for one negotiation is routed in segments. The recipe marks the segments with `|` in both rows at the same gate column, and `trunks` gives each net that joins two segments a met1 track. A trunk runs from the net's nearest terminal in the first segment that holds the net to its nearest terminal in the last, and is drawn before any segment is routed. The segments are then routed from left to right, each by a router of its own whose resources stop at the segment's edges, with the trunk as one more terminal of its net and the shapes of the segments before it drawn. A trunk that arrives from a segment already routed starts one column in from the shared edge and joins the node drawn there by the edge between them. Pins are held in the first segment that holds their net.

A gate column whose n and p gates belong to different nets (a split column) needs both contact heights. The heights are taken for each gate column from the diffusion drawn within reach of a contact on it, its own fingers' and its neighbours', so a narrower finger lets its contact move towards it. Beside full fingers they are 1.225 and 1.71 um, where a pad long across the column fits but reaches 0.165 um to each side, so two such columns next to each other cannot both take their contacts there. With the fingers of the template table's split column rule they are 1.2 and 1.745 um, where pads long along the column fit on both. Each search for a way first settles every node once, by its cheapest way; when it finds none it searches again with a node settled once for each edge it is entered by, because whether a step keeps the net's own spacings depends on the way behind it.

The heights were first chosen by routing the suite. With the starting template (contacts on heads at the two channel rows, y = 1.295 and 1.665 um) none of the ten cells of the time routed, because the channel rows leave 0.37 um between the pads of a split column. Fixed heights at 1.225 and 1.71 um routed eight of them in the `.ci/run` of 65693ad, those whose split columns had a gate net shared with a neighbour or an empty site beside them.

## Router suite

The router suite is a set of test cells, not library cells, in tests/cases/router/: a three-input NAND and NOR, AOI21, OAI21, a transmission-gate mux2, a transmission-gate latch with a clocked feedback inverter, a majority gate, the three XOR arrangements of the study (cmos12, tg8 and dpl10) with the inverters of their inputs, and a master-slave flip-flop (rt_dff: a local clock inverter pair, two transmission-gate latches with clocked feedback and an output inverter, 22 transistors). The XOR cells take the sizes of a drive-1 library XOR, one finger a device, 0.65 um nfets and 1 um pfets in the input inverters and the split column rule's 0.625 um and 0.965 um in the series and pass devices. Each cell has its own netlist and a recipe with no empty site, a gate column with no finger in either row. A recipe may break one row's diffusion under a finger of the other, and the recipes of the latch and the flip-flop pair an n gate with the p gate of the same net on the other device of a transmission gate and its feedback, so that few columns are split. tests/cases/router/suite.toml names the kit's sky130_fd_sc_hs cell of the same function for each.

`rift suite` routes every suite cell, writes the views of those that route under build/suite/, and runs `signoff run` with `--only drc,lvs,abutment,lef` on build/suite/router_suite.toml, which it writes for them and rs_tap_1. It prints the table below and fails when a cell that misses the aim (routed with no miss, clean in DRC and LVS, at no more sites than the hs cell, with no empty site) has no row `plan:suite:CELL` in signoff/pending that gives what it misses, or when such a row stands for a cell that meets it. The hs sites come from the kit's LEF in $FLOW_HOME.

| Cell | Nets | Nets routed | Miss list | Sites | Empty sites | hs sites | DRC | LVS | Router CPU s |
|---|---|---|---|---|---|---|---|---|---|
| rt_nand3 | 6 | 6 | none | 4 | 0 | 5 (nand3_1) | pass | pass | 1.2 |
| rt_nor3 | 6 | 6 | none | 4 | 0 | 4 (nor3_1) | pass | pass | 1.3 |
| rt_aoi21 | 7 | 7 | none | 4 | 0 | 4 (a21oi_1) | pass | pass | 1.0 |
| rt_oai21 | 7 | 7 | none | 4 | 0 | 5 (o21ai_1) | pass | pass | 1.4 |
| rt_mux2 | 7 | 7 | none | 5 | 0 | 9 (mux2_1) | pass | pass | 3.4 |
| rt_latch | 8 | 8 | none | 9 | 0 | 16 (dlxtp_1) | pass | pass | 8.3 |
| rt_maj3 | 9 | 9 | none | 7 | 0 | 8 (maj3_1) | pass | pass | 5.2 |
| rt_xor_cmos12 | 7 | 5 | B, A (conflict after negotiation) | 7 | 0 | 8 (xor2_1) | not run | not run | 9.1 |
| rt_xor_tg8 | 7 | 7 | none | 6 | 0 | 8 (xor2_1) | pass | pass | 3.3 |
| rt_xor_dpl10 | 8 | 6 | B, A (conflict after negotiation) | 7 | 0 | 8 (xor2_1) | not run | not run | 8.4 |
| rt_dff | 13 | 13 | none | 17 | 0 | 17 (dfxtp_1) | pass | pass | 36.0 |

Nine of the eleven cells route clean, in 60 sites against 76 for the same hs cells, and no recipe has an empty site. The table comes from the `.ci/run` of commit 50e5fb3, and the miss lists are those of the attempt that missed least. The recipes were found by a search over the diffusion orders of both rows, each order aligned with the other row's so that few columns are split, and each candidate was routed. rt_dff routes in the 17 sites of sky130_fd_sc_hs__dfxtp_1. In the recipe search made with this router (local runs, not CI) it routed in no recipe of 16 sites tried, where CLKN, whose six gates span both latches, finds no track left. rt_xor_cmos12 and rt_xor_dpl10 are kept at 7 sites. That search routed every recipe of 7 sites with no empty site for both (8 for cmos12, 96 for dpl10), and each misses two nets or more, so both stand in signoff/pending. At the 8 sites of the hs cell both route clean in a local run with recipes that split no column; the rows in signoff/pending give them.

## XOR study

`rift xor-study --topologies cmos12,tg8,dpl10` sizes three XOR arrangements of the Comparison of Different XOR Gate Topologies in a 45-nm Technology for SKY130 at two sizings, draws each with the generator, checks it with signoff's drc, extracts it with `signoff extract` and measures it in the dissertation's test circuit beside the kit's sky130_fd_sc_hd__xor2_1. It writes build/study/xor_study.csv and xor_study.md, which `make views` copies to doc/. The report is written from the CSV, and [[rebuilt]] holds both committed files to the fresh ones.

| Name | Arrangement in the dissertation | Transistors | Schematic |
|---|---|---|---|
| cmos12 | XOR 1, static CMOS with input inverters | 12 | cells/study/xor_cmos12.spice |
| tg8 | XOR 14, transmission gates with input inverters | 8 | cells/study/xor_tg8.spice |
| dpl10 | XOR 8, pass transistors with an output inverter | 10 | cells/study/xor_dpl10.spice |

The P to N ratio is measured first, at tt, as in section 4.3.1 of the dissertation. In benches/pn_ratio.sp an inverter is driven by an equal inverter and loaded by four more. The nfet is 0.42 um, the narrowest finger of the template, and the pfet is widened from 2.5 to 3.3 times that in 10 nm steps. The ratio is taken where the 20 % to 80 % rise and fall times are closest. A minimum at either end of the sweep fails, because the ratio is then not bracketed.

The schematics in cells/study/ are those of Appendix A, with the widths wn, wp, wn2 and wp2 (series devices doubled). Each arrangement is drawn at two sizings from the same schematic.

| Sizing | Cells | Rule |
|---|---|---|
| dissertation | xs_cmos12, xs_tg8, xs_dpl10 | the measured wn and wp, series devices doubled; every device wider than its band is folded into fingers, and a folded series stack becomes parallel stacks, each with an inner node of its own that needs no contact |
| library | xl_cmos12, xl_tg8, xl_dpl10 | one finger per device; series and pass devices 0.625 um (n) and 0.965 um (p), the widest split columns that stand side by side; inverters, whose channel reaches a supply, a full finger of 0.65 um (n) and 1 um (p) |

The dissertation's sizing ranks the arrangements on equal terms. The library sizing is the one a drive-1 cell ships with, close to the kit's xor2_1 (0.65 um nfets and 1 um pfets in each position). An input inverter drives one series or pass device of each row, so a full finger in each row is enough, and the router suite's XOR cells take the same sizes. Every finger is written as a device of its own, so the recipes in cells/study/ can interleave them. The study runs signoff's drc on the six study cells, beside the match that `signoff extract` makes, and stops when one is not clean, so every area it reports is that of a clean cell.

benches/xor_study.sp is the test circuit of section 4.5. Two inverter pairs drive A and B, and four inverters load X, all with the ratio's sizes. The first driver stage, the second driver stage (which drives the gate's inputs), the gate and the load each have their own supply. The stimulus is the eight transitions of Appendix A, 2 ns apart, and the transient runs for 18 ns with a 2 ps step. An operating point in each of the four input states follows in the same ngspice job, and there is one job for each cell and corner.

| Figure | Definition |
|---|---|
| delay | 50 % of the input at the gate to 50 % of X, for each of the eight transitions; worst and mean |
| transition | 20 % to 80 % of X, worst of the eight; given only where X reaches 20 % and 80 % |
| high and low level | the lowest high and highest low value of X, each taken just before the next transition |
| swing | whether X reaches 10 %/90 %, 20 %/80 % and 30 %/70 % of VDD |
| energy | VDD times the charge from the gate's supply and the second driver stage from 1 ns to 18 ns, less the leakage power of each input state over its time |
| leakage | power from the gate's supply in each of the four input states |
| area | the cell's own boundary, from its LEF (for the kit cell, the kit's LEF) |

Each sizing is ranked by the same rule, recomputed from the CSV. An arrangement is ranked only if X reaches 10 % and 90 % at both corners and is driven from a supply through a channel. The study finds the second rule by walking the channels of the sized netlist from X; tg8 reaches input A that way and is listed with that reason. The ranked ones are ordered by worst delay times energy at tt, then by area. An arrangement whose X misses 10 % or 90 % at either corner is marked as needing restoring inverters; the mark is taken from the measured levels, and the report refuses a CSV whose mark disagrees with its swing columns. The dissertation's 45 nm figures are printed in the report as context only.

In the `.ci/run` of the Run times section the ratio was 2.93 (wp 1.23 um), and the rankings at tt were as follows.

| Sizing | Place | Arrangement | Cell | Sites | Worst delay (ps) | Energy (fJ) | Product (ps*fJ) | Area (um2) |
|---|---|---|---|---|---|---|---|---|
| dissertation | 1 | dpl10 | xs_dpl10 | 11 | 185.4 | 359.5 | 66,651 | 17.58 |
| dissertation | 2 | cmos12 | xs_cmos12 | 17 | 189.3 | 455.7 | 86,264 | 27.17 |
| dissertation | not ranked | tg8 | xs_tg8 | 12 | 140.0 | 308.0 | 43,120 | 19.18 |
| library | 1 | dpl10 | xl_dpl10 | 8 | 163.5 | 341.1 | 55,770 | 12.79 |
| library | 2 | cmos12 | xl_cmos12 | 8 | 213.7 | 314.3 | 67,166 | 12.79 |
| library | not ranked | tg8 | xl_tg8 | 6 | 136.6 | 277.3 | 37,879 | 9.59 |
| kit cell | | | sky130_fd_sc_hd__xor2_1 | | 236.4 | 267.6 | 63,261 | 8.76 |

rs_xor2_1 is dpl10 at the library sizing, the winner there, in 8 sites (3.84 x 3.33 um, 12.79 um2). That is the area of sky130_fd_sc_hs__xor2_1 and 1.46 times the 8.76 um2 of sky130_fd_sc_hd__xor2_1. Its worst delay times energy at tt, 55,770 ps*fJ, is under the kit cell's 63,261 ps*fJ in the same run. Its schematic is written out in cells/rs_xor2_1.spice, and a full study run fails when that schematic is no longer the library winner as sized, device by device. dpl10 also leads at the dissertation's sizing. Library sizing shrinks cmos12's pull-up stacks from three fingers of 0.82 um to one of 0.965 um, which cuts its energy by 31 % and raises its worst delay by 13 %. Its product is then 20 % over dpl10's, against 29 % at the dissertation's sizing.

## Characterisation

`rift build` characterises the extracted netlist of each logic cell in ngspice, with one job for each arc and side state and one for leakage, each on one thread. Each table point is one transient in which the related input rises and then falls through a straight ramp while a capacitor loads the output. Every deck is written before the first job runs, and each is checked as it is written. The slew, ramp, load and stop time of every point, and the number of samples it takes at its largest time step, must lie within `LIMITS` of rift/char/deck.py, so a unit slip in the plan fails at once with a message that names the point and the figure, and nothing of that job is written. The time-out of 1200 s on each ngspice job is only a watchdog, and a job that reaches it fails.

An input whose effect on an output depends on the other inputs gets one timing group for each state of those inputs, measured in that state alone. For rs_xor2_1 the A arc is a positive_unate group with `when : "!B"` and a negative_unate group with `when : "B"`, each with its own delay, transition and power tables, and the same holds for B. The Verilog model gives each group a state-dependent path (`if (!B) (A +=> X)` and `if (B) (A -=> X)`) with that group's delays, and the datasheet lists each group with its condition. A unate arc, such as that of rs_inv_1, keeps one group that takes the slower side state at each point. Pin capacitance is the largest over all states. Leakage is the power of every source that holds the cell in its state, the supplies and the inputs held high, because an input that reaches a pass device's diffusion feeds the cell from its driver.

A flip-flop is characterised in ngspice sessions driven from Python (`ngspice -p`), so that each session loads the models once and runs its transients one after another. Every transient opens with a full clock cycle (CLK edges of 120 ps, each phase 0.8 ns past its ramp, and 2 ns high and 1 ns low for rs_edff_1) that clocks the stored value in from D, and D then moves to the level that the measured part starts from, one ramp after CLK falls. The measured part therefore starts from a state that the flop holds in use. Started from the operating point alone, the characteriser gave a setup of -50.0 ps for a rising D at the middle grid point at tt, where the sweep of the Tests section gives -45 ps after two clock cycles (local runs on rs_dff_1 as extracted before D had its input inverter); with the opening cycle it gives -45.0 ps there. The node that holds the stored value, and whether it holds Q or its inverse, come from the cell's recipe (`stored = ("S", "Q")`), and the session sets it with `.ic` before that first cycle. rs_dff_1 takes seven sessions a corner, each on one thread, with these figures.

| Figure | Definition |
|---|---|
| CLK to Q | 5 x 5 table of CLK slew and Q load, D settled long before the edge, Q rising and falling, with the energy of each edge less the load's C V2 |
| setup and hold of D | 3 x 3 table of D slew and CLK slew (10, 120 and 430 ps each) at a Q load of 1.7 fF, for each D edge; the separation at which CLK to Q is pushed out by 10 % of its delay with D far from the edge, with Q still taking the value |
| least pulse width of CLK | high and low, at each of the three CLK slews; the shortest phase after which Q still takes its value within the same 10 % push-out |
| pin capacitance | of CLK and D, charge over swing, the largest over the states of one 14-edge sequence |
| input energy | of an edge of CLK or D that moves no output, the largest over the same sequence |
| leakage | each of the eight states of CLK, D and the stored Q, the state clocked in and held for 1 ms |

rs_edff_1 takes four sessions a corner. CLK to Q and CLK to ERR share one session of tables; CLK to ERR rises on an error that D makes at half of Td after the edge and falls at the next edge with D on time. Setup of D is taken by the same push-out of CLK to Q as for rs_dff_1. The hold of D is the last arrival after the edge that still raises ERR above 10 % of VDD, found by bisection to 1 ps on the 3 x 3 grid, each point seeded from its neighbour, in one session for each D edge. Each row of the grid starts its bracket from D at half of Td after the edge, or at a quarter or a tenth of it where D's slow edge passes the input inverter too late for half to raise ERR, as the 430 ps D edge did at tt with a 10 ps clock. The high pulse width is 1.1 times the shortest high phase after which an error arriving just inside the hold (max(5 ps, 2 %) before it) leaves ERR within 10 % of VDD, and the characteriser fails if 70 % of that width still raises ERR. The low pulse width is the longest of 1.1 times the shortest low phase after which data on time leaves ERR low and Q right, 1.1 times the fall of CLKD, and Q's own least width. These sessions run with ngspice's own charge tolerance and trtol = 1, which on the schematic netlist moved delays by at most 1 ps and took a third of the time. Under those options the truncation error no longer holds the time step down across an output edge into a light load, so each table transient of rs_edff_1 takes steps of at most a 25th of its output edge (0.9 ps at 0.5 fF), as estimated from the load for the window, whatever the clock ramp. signoff reads no Liberty function for rs_edff_1, whose ERR has none, so it simulates neither its constraints nor ERR's arc. `make edff` runs benches/edff_runs.py at tt and ss on the extracted cell instead: the R4 margin, the capture of ERR by rs_dff_1, the high pulse at its Liberty width and 30 % shorter, the low pulse likewise, CLK to ERR at one point against a plain transient, and the transitions of Q and ERR at the 1.5 ns clock slew and 0.5 fF against the Liberty file that the library ships, in a plain transient at a 0.5 ps step. Each of its transients opens with the characteriser's clock cycle, and each part's stored node comes from its cell's recipe.

Each constraint is found by a secant search on the push-out, started from the answer at the neighbouring grid point and kept inside a bracket, so that it falls back to bisection. It stops when the bracket is 1 ps wide and fails after 40 simulations. A simulation in which Q does not take the value counts as an endless push-out, never as a number. The Liberty file states the pulse widths as min_pulse_width groups indexed by the CLK slew, as the kit does. The Verilog model carries CLK to Q at the SPECIFY point, `$setuphold` at the middle point of the constraint tables (the worse of the two D edges) and `$width` at the middle CLK slew.

D enters both flip-flops through an inverter, so the D pin drives two gates. Before, D reached the master's transmission gate and charged the storage node behind it. The table gives the figures before that change (the .ci/run of a7fda5c) and after it (the .ci/run of a32554e), with CLK to Q at a CLK slew of 120 ps and 5.5 fF on Q, and setup and hold at D and CLK slews of 120 ps. The D pin of sky130_fd_sc_hd__dfxtp_1 is 1.68 fF at tt in the kit's Liberty file. D reaches the master one inverter later and Q is one inverter further from the slave's transmission gate (S, SB, Q), which moves setup and CLK to Q. In rs_edff_1 the inverter also delays D into the shadow latch, so the hold of D, the last arrival that can still raise ERR, is shorter.

| Cell | Figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|---|
| rs_dff_1 | D capacitance (fF) | 5.42 | 2.04 | 5.53 | 2.01 |
| rs_dff_1 | CLK to Q, Q rising / falling (ps) | 329 / 326 | 336 / 369 | 496 / 488 | 509 / 559 |
| rs_dff_1 | setup of D, rising / falling (ps) | -50.1 / 32.9 | 72.9 / 40.6 | -83.0 / 38.8 | 122.9 / 50.1 |
| rs_dff_1 | hold of D, rising / falling (ps) | 104.8 / -5.7 | -38.1 / 21.8 | 151.2 / 10.6 | -58.9 / 53.8 |
| rs_edff_1 | D capacitance (fF) | 15.33 | 1.88 | 15.57 | 1.85 |
| rs_edff_1 | CLK to Q, Q rising / falling (ps) | 382 / 370 | 464 / 534 | 584 / 562 | 701 / 819 |
| rs_edff_1 | setup of D, rising / falling (ps) | -78.7 / 15.8 | 124.1 / 108.0 | -124.8 / 17.2 | 225.6 / 140.4 |
| rs_edff_1 | hold of D, rising / falling (ps) | 666.3 / 589.0 | 508.6 / 517.6 | 1,082.1 / 952.9 | 804.0 / 865.0 |
| rs_edff_1 | Td at a CLK slew of 120 ps (ps) | 793 | 793 | 1,250 | 1,251 |
| rs_edff_1 | least CLK high / low at a CLK slew of 120 ps (ps) | 770 / 604 | 764 / 612 | 1,280 / 904 | 1,282 / 916 |
| rs_edff_1 | CLK to ERR, rising / falling (ps) | 1,110 / 1,100 | 1,099 / 1,106 | 1,760 / 1,740 | 1,748 / 1,758 |

At ss, 1.60 V and 25 C, rs_edff_1 fails the ss file's least CLK pulse widths and its hold of D.

tests/test_flop_d_pin.py holds the D pin of both flip-flops in the committed Liberty files to at most 2.3 fF at each corner.

## Tests

The unit tests compare figures through `close()` in tests/figures.py, which needs a stated `rel=` or `abs=`. Note that `pytest.approx` given only `rel=` still passes anything within 1e-12, which covers every capacitance and energy of a cell. `close()` therefore takes an unstated tolerance as zero, and it refuses a tolerance wide enough to pass half, double or the negative of the figure. A unit test fails on any other comparison by tolerance under tests/. Each test of a measured figure also holds a case moved just past its tolerance.

The study's measurements are compared twice. tests/test_study.py feeds them waveforms drawn by hand, with known delays in both senses and a known charge at each rising output, so a swapped edge, a lost factor or a wrong leakage term fails. tests/test_study_ngspice.py simulates cmos12 in the test circuit again at a 1 ps step and compares each of the eight delays (within 1 ps) and the energy (within 1 %) with ngspice's own `meas` and `integ` on that run.

The contact rule is tested on drawn cells in tests/test_contacts.py. Full fingers take y = 1.225 and 1.71 um. A 0.595 um finger beside a 0.65 um one takes 1.215 um with the wide finger on either side, where the wide diffusion 0.07 um aside holds the licon up by sqrt(0.19^2 - 0.07^2) um. Two split columns side by side at 0.625 and 0.965 um take all four contacts, and the same pair with either finger 5 nm wider is refused. The npc pieces are held to npc.4 with two gates given in both orders, and a licon 5 nm past the enclosure is found. The router's search by entry is tested on gen_step, whose n and p gates of one net stand alone on neighbouring columns: the search that settles each node once finds no way between them, and the search by entry finds one that keeps the net's own spacings.

tests/test_flow.py runs `rift build` on rs_inv_1 at tt in a copy of the project. One run uses a build folder elsewhere, with a stale file in place of the layout under ./build, and must leave ./build as it was. Two more send SIGINT and SIGTERM once the first ngspice job has started, and check that every child has ended and none started within a bounded number of polls, and that the files finished before the signal are unchanged. The same file reads every import under rift/ with `ast` and fails on a circle or on an import of rift.cli outside it. tests/test_tap_model.py simulates a netlist with rs_tap_1 instances in iverilog with verilog/*.v and links it in OpenSTA against both Liberty files.

tests/test_char_flop.py tests the constraint search on stand-in delay functions: a push-out of 10.1 % fails and one of 9.9 % passes, the search ends within 1 ps of a known answer and starts at the neighbour's, the worse of two unequal constraints, pulse widths, capacitances and energies is taken in either order, and a missing crossing, a garbled or missing waveform, an ngspice error or an ngspice that quits makes it fail. tests/test_char_flop_ngspice.py characterises rs_dff_1 at tt again and compares the result with the committed one, and checks the setup of both D edges at the middle grid point, within 1 ps, against a plain sweep of the D edge in 1 ps steps after two full clock cycles, in a deck of its own (tests/cases/dff_setup_sweep.sp) measured with ngspice's own `meas`. tests/test_char_stored_ngspice.py starts a run at each stored value on rs_dff_1's extracted netlist and on a stand-in whose S holds !Q, and checks Q before the first clock edge. tests/test_views_flop.py reads the flip-flop's Liberty file in OpenSTA and Yosys and simulates its Verilog model in iverilog.

Each `[[fault]]` of signoff/rift.toml is a patch in tests/cases/faults/ that `signoff run` applies to a copy of the project, where the named unit tests must fail.

| Fault | Planted bug | Unit tests that fail |
|---|---|---|
| rise_capacitance_times_vdd | the rise capacitance multiplies the input charge by VDD | tests/test_char_tables.py |
| fall_capacitance_times_vdd | the fall capacitance multiplies the input charge by VDD | tests/test_char_tables.py |
| slew_over_nanosecond | the plan divides each slew by 1e-9, so 10 ps becomes 1e7 s | tests/test_char_plan.py |
| terminal_order_by_nodes | a net's terminals join its tree in the order of their node sets, not of their columns | tests/test_router.py |
| held_input_at_one_volt | a timing deck holds its side inputs at 1 V instead of VDD | tests/test_char_deck.py |
| leakage_title_dropped | the leakage deck loses its title line, so ngspice reads the .lib line as the title | tests/test_char_deck.py |
| leakage_circuit_in_control | the leakage deck opens .control above its circuit | tests/test_char_deck.py |
| suite_summary_above_table | `rift suite` writes its summary above its table in build/suite/table.md | tests/test_suite.py |
| edff_step_from_input_ramp | the table transients of rs_edff_1 take the plan's step, a 25th of the input ramp where that is the longer, as their largest step | tests/test_char_edff.py |

err_contact_cut is a fault of the layout. tests/faults/err_contact_cut.patch makes the placement stage leave out the contact of ERR on the n diffusion of its output inverter, the only contact on that side of the node, and its build draws rs_edff_1 again (`rift build --cells rs_edff_1 --no-char`). signoff's lvs of rs_edff_1 must then fail. The build does not extract the cell, because `signoff extract` refuses a layout that fails its own LVS, which would end the fault's build instead of its lvs.

tests/test_segments.py routes a two-inverter cell in two segments joined by a trunk, and checks the trunk's row and span, the pins of each segment, the refusals of a recipe whose marks disagree between the rows or whose trunk rows are missing, unused, shared or outside the inner tracks, and that the trunk net's drawn shapes form one piece. One case puts the trunk's first terminal on the contact column that the two segments share, where the router once reported no miss while the layout left the net in two pieces. tests/test_char_edff.py tests the hold search and the pulse widths of rs_edff_1 on a stand-in cell, a case just past each edge and the later of two holds in either order included, and the largest time step of each table transient against its output edge, and tests/test_edff_runs.py the reading and judging of benches/edff_runs.py, with its R4 and high pulse runs on the schematic netlist at tt. The Liberty reader of the transitions run is tested on a library written in the test, whose entries tell their row, column, pin and edge apart, and on garbled copies of it.

## Commands

| Command | Does |
|---|---|
| rift build --corner tt --corner ss | every cell from source, every view, characterisation, datasheets |
| rift build --cells rs_inv_1 --corner tt | the same for the named cells and corners; the Liberty file still holds the other library cells, from their earlier results in the build folder |
| rift build --no-char | every cell drawn, with its LEF, GDS, .mag and CDL, and nothing characterised |
| rift cell CELL --show-router | one cell drawn, with its router tracks and miss list |
| rift cell CELL --from DIR --show-router | the same for a cell kept elsewhere, such as tests/cases/router |
| rift suite | the router suite through the router and signoff's drc, lvs, abutment and lef, with its table |
| rift xor-study --topologies cmos12,tg8,dpl10 | the XOR study, build/study/xor_study.csv and xor_study.md |
| rift views | copies the committed views from build/ and refreshes the template table |
| make | set-up, `rift build`, `rift xor-study` and `make views` |
| make edff | benches/edff_runs.py on the extracted rs_edff_1 at tt and ss: R4, the capture of ERR, both pulse widths, CLK to ERR and the output transitions at the slowest clock |
| make test | set-up, unit tests, the build, `make edff`, the study, `signoff run` and `rift suite` |

A missing tool, model file or input stops the run with a message that names it and leaves earlier results in place.

Every command takes `--build DIR` before the command name (default build/). Drawing, extraction, the tap bench, characterisation, the XOR study and the router suite then read and write under DIR alone, including signoff's own output (DIR/extracted and DIR/signoff). signoff/rift.toml names its built files through the variable `build`, so `signoff run signoff/rift.toml -D build=DIR` judges such a build.

Ctrl-C or SIGTERM stops a run. The jobs not yet started are cancelled and every running ngspice, signoff or pool worker is ended by its process group. The command then prints one line that says it was interrupted and exits with 130 (SIGINT) or 143 (SIGTERM). Files finished before the signal stay in place, and each view is written through a temporary file, so none is left half written.

## Run times

CI prints the wall and CPU time of each step. The figures below come from one `.ci/run` on a clean clone of commit a32554e, held to two cores with `taskset -c 0,1` on an 8-core machine, with an empty HOME. CPU time counts the step's child processes. It ended with exit 0 and SIGNOFF OPEN, with drc, logic and routed open on their rows of signoff/pending and the 10 faults caught.

| Step | Wall (s) | CPU (s) |
|---|---|---|
| apt (make, python3-venv) | 3.5 | 3.2 |
| setup (venv and PyPI packages) | 9.7 | 9.2 |
| unit tests (1,075, among them a characterisation of rs_dff_1 at tt and the sweeps of its setup) | 243.6 | 313.2 |
| build (5 cells, views, extraction, tap bench, characterisation at tt and ss) | 592.5 | 990.3 |
| make edff at tt (benches/edff_runs.py, 6 runs) | 101.5 | 101.4 |
| make edff at ss | 91.8 | 91.8 |
| XOR study (ratio, 6 cells drawn, extraction, drc, 14 bench runs, report) | 83.3 | 142.3 |
| signoff run (with its 10 faults, one of which draws rs_edff_1 again) | 205.0 | 313.6 |
| router suite (11 cells on 2 workers, then signoff's drc, lvs, abutment and lef) | 38.3 | 57.7 |
| whole .ci/run, from `time` (user CPU only) | 1,370.6 | 1,969.0 |

In that run the characterisation took these CPU seconds, as the build printed them, 885.3 CPU s in all.

| Cell | tt | ss |
|---|---|---|
| rs_inv_1 (2 ngspice jobs a corner) | 8.7 | 8.5 |
| rs_xor2_1 (5 jobs) | 28.3 | 27.5 |
| rs_dff_1 (7 sessions, 430 and 473 transients) | 134.6 | 146.7 |
| rs_edff_1 (4 sessions, 440 and 452 transients) | 253.6 | 277.4 |

Every flip-flop transient opens with a clock cycle, 2.0 ns long for rs_dff_1 and 3.45 ns for rs_edff_1 with its ramps. The table points of rs_edff_1 take the finer step of the Characterisation section, and its tables session took 141.3 and 161.5 of the CPU seconds above. The machine of this run is faster than that of the earlier runs that this README names. rs_dff_1, the same cell in both, took 299.7 and 312.2 CPU s in the `.ci/run` of fc831aa, the second over the aim of 300 CPU s a corner, and scaled by that ratio rs_edff_1 would take about 560 and 590 CPU s there, which signoff/pending states. The router took 6.5 s of the build's wall time on rs_dff_1 and 86.5 s on rs_edff_1, in its six segments. Every figure of rs_edff_1 elsewhere in this README and in doc/design_review.rst comes from the run above and its `make edff`, unless another run is named.

In the `.ci/run` of 50e5fb3, of rs_dff_1's sessions at ss, the pulse widths took 43.6 CPU s and each of the other six 17.7 to 36.1 CPU s. In a local run while rs_dff_1's characterisation was written, loading the models took about 11 s of each session. In the study the router took 17.3, 9.1 and 10.4 CPU s on xs_cmos12, xs_tg8 and xs_dpl10 and 3.5, 2.4 and 4.7 CPU s on xl_cmos12, xl_tg8 and xl_dpl10, and the fourteen bench runs took 213.6 CPU s. The study's whole 324 CPU s is over the plan's estimate of 120 CPU s, and so are the router times of rt_latch, rt_maj3, the two XOR cells of 7 sites and rt_dff against the aims of 5 CPU s for a cell of 14 transistors or fewer and 20 CPU s for rt_dff. Both stand in signoff/pending.

## Repository

| Folder | Holds |
|---|---|
| rift/ | the package: netlist, place, devices, router, views, char, flow, suite, study, study_report, cli |
| cells/ | one schematic and one recipe per cell; cells/study/ holds the study's schematics and recipes |
| tech/ | the rule table |
| benches/ | the project's own SPICE benches |
| lef/, lib/, verilog/ | committed views |
| doc/ | datasheets, the XOR study (xor_study.csv and xor_study.md), design_review.rst |
| signoff/ | rift.toml, rift.limits.toml, pending |
| tests/ | unit tests, tests/cases/ for inputs written here (the router suite in tests/cases/router/), tests/cases/faults/ for the fault patches, tests/fixtures/ for files from elsewhere |
| .ci/run | installs what it uses and runs `make test` |
