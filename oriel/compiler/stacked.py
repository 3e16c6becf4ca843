# ---------------------------------------------------------------------------
# stacked.py  shared-diffusion comparator core floorplan
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from oriel.compiler.core import check_form
from oriel.layout import primitives as prim
from oriel.layout.placement import Layout, Placement
from oriel.layout.shapes import Box, Shapes, centred
from oriel.layout.strip import HEAD_STEP, HEAD_Y, LICON, Bridge, Gate, Strip, aligned
from oriel.layout.wires import LI1_PAD, MCON_PAD, VIA1_PAD, VIA2_PAD_MET2, VIA2_PAD_MET3, Wires
from oriel.tech.sky130 import rule, snap

PORTS = ["VDD", "VSS", "CLK", "INP", "INN", "OUTP", "OUTN"]
NFET, PFET = "nfet_01v8", "pfet_01v8"

# ---------------------------------------------------------------------------
# Floorplan constants (nm)
# ---------------------------------------------------------------------------

CENTRE_GAP = rule("difftap.3")          # between the two halves of a row
TAP = prim.TAP_W
RING_LI = prim.RING_LI_W
RING_MET1 = prim.BAR
# A drain that a met2 riser carries past the gate heads keeps every via
# pad of the neighbouring gate columns a met2 space away.
RISER = 550
TRACK_PITCH = 650                       # met3 tracks over the logic
VDD_STRIP = 320
IMPLANT = rule("nsd.5a")
# Least distance from a diffusion edge to a tap whose side faces gate heads of
# level 0. Magic keeps a poly contact 0.235 um from p+ taps as from p+
# diffusion, more than licon.14, so every tap takes that distance.
HEAD_TO_TAP = HEAD_Y + LICON // 2 + 235
# Two implants of one kind keep nsdm.1 between them.
IMPLANT_SPACE = 380
VIA1_HALF = VIA1_PAD[1] // 2
WIDTH_MET2 = rule("m2.2")
# Step between the integration nodes' jogs and the latch nodes' jogs in the drain form
LATCH_JOG = 320
VIA2_HALF = VIA2_PAD_MET2[1] // 2


# Output stage: buffers and a NOR set-reset latch, or a NAND set-reset latch
# driven by the regeneration nodes; either with one inverter per output.
LATCHES = ("nor", "nand")
# Clock switch: one tail device under the pair, or one switch at each drain of
# the pair with the pair's sources on VSS (the drain form)
CLOCKS = ("tail", "drain")
# Drain of the pair under each integration node in the drain form
DRAINS = {"xp": "dp", "xn": "dn"}
# Latch nets that cross over each other, each on its own met3 track
TRACKED = {"nor": ("qb", "q"), "nand": ("a", "b")}


@dataclass
class Placed:
    strip: Strip
    x0: int
    y0: int
    mirror: bool = False
    drawn: object = None


class StackedCore(Placement):
    """StrongARM core drawn as series stacks in one p+ ring around an n-well.

    From the bottom: the integration strips (tail switch, input device and
    latch NMOS of each side), Mu and its dummy in strips of their own above
    them, the n-well with the reset and latch PMOS and the logic PMOS, and the
    logic NMOS above the well. The 0 mV core has no Mu strips and bridges its
    dummies over the input devices instead. The outer p+ ring holds every NMOS
    and the n+ ring every PMOS.

    In the drain form (clock="drain") each integration strip holds the input
    device, a clock switch and the latch NMOS, with the pair's sources, Mu's
    and the dummies' on VSS, and the switch between the pair's drain (dp or
    dn) and the integration node. The switch heads rise on met3, and each
    input leaves its head towards the strip's VSS end, so that no input runs
    beside the clock on one layer.
    """

    frame = None

    def __init__(self, name, sizes, latch="nor", unbalance=None, form="lean", clock="tail"):
        super().__init__(name, PORTS)
        if latch not in LATCHES:
            raise ValueError(f"unknown output latch {latch!r}, known: {', '.join(LATCHES)}")
        if clock not in CLOCKS:
            raise ValueError(f"unknown clock switch {clock!r}, known: {', '.join(CLOCKS)}")
        self.clock = clock
        if unbalance is not None:
            check_form(form, unbalance)
            if form != "lean":
                raise ValueError(f"the stacked floorplan draws the lean form only, not {form!r}")
            if unbalance.caps and clock != "drain":
                raise ValueError("the stacked floorplan draws capacitor dummies in the drain form only")
        self.sizes = sizes
        self.latch = latch
        self.unbalance = unbalance
        self._devices()
        self.rows = {}
        self._strips()

    # -----------------------------------------------------------------------
    # Devices
    # -----------------------------------------------------------------------

    def _size(self, role):
        w, l = self.sizes[role][:2]
        return w, l

    def _devices(self):
        def dev(name, kind, role, d, g, s, l=None):
            w, length = self._size(role)
            self.device(name, kind, w, l or length, d, g, s, "VSS" if kind == NFET else "VDD")

        source, drain = self.source, self.drain
        if self.clock == "tail":
            dev("MT", NFET, "tail", "tail", "CLK", "VSS")
        else:
            dev("MSW1", NFET, "switch", "xp", "CLK", "dp")
            dev("MSW2", NFET, "switch", "xn", "CLK", "dn")
        dev("MIP", NFET, "input", drain("xp"), "INP", source)
        dev("MIN", NFET, "input", drain("xn"), "INN", source)
        u = self.unbalance
        if u is None:
            dummy_w = self.sizes["dummy"][0]
            for name, node in (("MUDP", "xp"), ("MUDN", "xn")):
                self.device(name, NFET, dummy_w, self._size("input")[1], drain(node), "VSS", source, "VSS")
        else:
            node, other = self.mu_nodes()
            self.device("MUA", NFET, u.w, u.l, drain(node), "INP", source, "VSS")
            self.device("MUB", NFET, u.w, u.l, drain(node), "INN", source, "VSS")
            if u.caps < u.fingers:
                self.device("MUD", NFET, u.w, u.dummy_l, drain(other), "VSS", source, "VSS")
            if u.caps:
                self.device("MUC", NFET, u.w, u.l, drain(other), self.dummy_input(), drain(other), "VSS")
        dev("MLN1", NFET, "latch_n", "rn", "rp", "xp")
        dev("MLN2", NFET, "latch_n", "rp", "rn", "xn")
        dev("MLP1", PFET, "latch_p", "rn", "rp", "VDD")
        dev("MLP2", PFET, "latch_p", "rp", "rn", "VDD")
        dev("MRX1", PFET, "reset", "xp", "CLK", "VDD")
        dev("MRX2", PFET, "reset", "xn", "CLK", "VDD")
        dev("MRL1", PFET, "reset", "rn", "CLK", "VDD")
        dev("MRL2", PFET, "reset", "rp", "CLK", "VDD")

        if self.latch == "nor":
            dev("MBN1", NFET, "buffer_n", "s", "rn", "VSS")
            dev("MBP1", PFET, "buffer_p", "s", "rn", "VDD")
            dev("MBN2", NFET, "buffer_n", "r", "rp", "VSS")
            dev("MBP2", PFET, "buffer_p", "r", "rp", "VDD")
            dev("MSN1A", NFET, "nor_n_in", "q", "r", "VSS")
            dev("MSN1B", NFET, "nor_n_cross", "q", "qb", "VSS")
            dev("MSP1A", PFET, "nor_p_in", "sp1", "r", "VDD")
            dev("MSP1B", PFET, "nor_p_cross", "q", "qb", "sp1")
            dev("MSN2A", NFET, "nor_n_in", "qb", "s", "VSS")
            dev("MSN2B", NFET, "nor_n_cross", "qb", "q", "VSS")
            dev("MSP2A", PFET, "nor_p_in", "sp2", "s", "VDD")
            dev("MSP2B", PFET, "nor_p_cross", "qb", "q", "sp2")
            dev("MON1", NFET, "out_n", "OUTP", "qb", "VSS")
            dev("MOP1", PFET, "out_p", "OUTP", "qb", "VDD")
            dev("MON2", NFET, "out_n", "OUTN", "q", "VSS")
            dev("MOP2", PFET, "out_p", "OUTN", "q", "VDD")
        else:
            # a = NAND(rn, b) and b = NAND(rp, a). The NMOS gated by rn or rp sits
            # at the VSS end of its stack, so that its gate load does not change
            # with the state the latch holds.
            dev("MSPA1", PFET, "nand_p_in", "a", "rn", "VDD")
            dev("MSPA2", PFET, "nand_p_cross", "a", "b", "VDD")
            dev("MSNA2", NFET, "nand_n_cross", "a", "b", "na")
            dev("MSNA1", NFET, "nand_n_in", "na", "rn", "VSS")
            dev("MSPB1", PFET, "nand_p_in", "b", "rp", "VDD")
            dev("MSPB2", PFET, "nand_p_cross", "b", "a", "VDD")
            dev("MSNB2", NFET, "nand_n_cross", "b", "a", "nb")
            dev("MSNB1", NFET, "nand_n_in", "nb", "rp", "VSS")
            dev("MON1", NFET, "out_n", "OUTP", "b", "VSS")
            dev("MOP1", PFET, "out_p", "OUTP", "b", "VDD")
            dev("MON2", NFET, "out_n", "OUTN", "a", "VSS")
            dev("MOP2", PFET, "out_p", "OUTN", "a", "VDD")

    @property
    def source(self):
        """Net of the pair's sources: the tail, or VSS in the drain form."""
        return "tail" if self.clock == "tail" else "VSS"

    def drain(self, node):
        """Net of the pair's drain under an integration node."""
        return node if self.clock == "tail" else DRAINS[node]

    def mu_nodes(self):
        """Integration node of Mu, then of its dummy."""
        return ("xp", "xn") if self.unbalance.side == "p" else ("xn", "xp")

    def dummy_input(self):
        """Input of the dummy's side, which gates its capacitor fingers as Mu's own input gates Mu."""
        return "INN" if self.unbalance.side == "p" else "INP"

    def _gate(self, device, head="bottom", level=0, bridge=None):
        d = self.devices[device]
        return Gate(device, d.gate, d.w, d.l, head, level, bridge)

    # -----------------------------------------------------------------------
    # Strips
    # -----------------------------------------------------------------------

    def _strips(self):
        g = self._gate
        bridge_p = bridge_n = None
        if self.unbalance is None:
            bridge_p = Bridge("MUDP", "VSS", self.devices["MUDP"].w)
            bridge_n = Bridge("MUDN", "VSS", self.devices["MUDN"].w)

        if self.clock == "tail":
            # integration: tail switch, input device and latch NMOS of each side
            left = Strip(NFET, ["VSS", "tail", "xp", "rn"], [g("MT"), g("MIP", bridge=bridge_p), g("MLN1")])
            right = Strip(NFET, ["VSS", "tail", "xn", "rp"], [g("MT"), g("MIN", bridge=bridge_n), g("MLN2", level=1)])
            bare = set()
        else:
            # integration: input device, drain switch and latch NMOS of each side; the
            # pair's drain takes a contact only where Mu or its dummy joins it
            left = Strip(NFET, ["VSS", "dp", "xp", "rn"], [g("MIP", bridge=bridge_p), g("MSW1"), g("MLN1")])
            right = Strip(NFET, ["VSS", "dn", "xn", "rp"], [g("MIN", bridge=bridge_n), g("MSW2"), g("MLN2", level=1)])
            bare = set() if self.unbalance is not None else {"dp", "dn"}
        # the halves stay mirror images although their latch heads sit on two levels
        least = dict(enumerate(max(a, b) for a, b in zip(left.lengths, right.lengths)))
        left = Strip(NFET, left.nets, left.gates, bare & set(left.nets), least=least, tall_contacts=True)
        right = Strip(NFET, right.nets, right.gates, bare & set(right.nets), least=least, tall_contacts=True)
        self.rows["integration"] = [left, right]
        if self.unbalance is not None:
            self.rows["mu"] = self._mu_strips()

        # resets and latch PMOS, VDD shared between neighbours
        # rn takes the far head level in the integration row and rp in this one,
        # so that the two latch nodes carry the same wiring
        reset = Strip(PFET, ["xp", "VDD", "rn", "VDD", "rp", "VDD", "xn"],
                      [g("MRX1"), g("MRL1"), g("MLP1", "top", 1), g("MLP2", "top"), g("MRL2"), g("MRX2")])
        self.rows["reset"] = [reset]

        if self.latch == "nor":
            pairs = self._nor_strips()
            self.mirrors = [False, False, True, True]
        else:
            pairs = self._nand_strips()
            self.mirrors = [False, False, True]

        logic_p, logic_n = [], []
        for top, bottom in pairs:
            least_top, least_bottom = aligned([top, bottom])
            logic_p.append(Strip(PFET, top.nets, top.gates, top.bare, least_top))
            logic_n.append(Strip(NFET, bottom.nets, bottom.gates, bottom.bare, least_bottom))
        self.rows["logic_p"] = logic_p
        self.rows["logic_n"] = logic_n

    def _mu_strips(self):
        """Mu's strip and its dummy's, the xp one first.

        Mu takes three fingers in four on its own side's input and one on the
        other. Four fingers put the other input's finger at the strip's inner
        end (AAAB), so that every head sits on level 0 and the other input
        leaves the strip towards the centre. More fingers put it third in the
        first group of four from the outer end and mirror the second group
        (AABA ABAA), with the other input's heads on level 1 above the own
        heads' li1 line. Both strips start and end on the pair's source net,
        unless a run of capacitor fingers reaches an end of the dummy, and
        the dummy's regions take Mu's lengths, so that the two nodes carry
        mirror images. The dummy's capacitor fingers (cap_fingers) lie in one
        run with the drain on both sides, and their heads sit on the level of
        Mu's other-input heads, under whose met1 line they join their input.
        """
        u = self.unbalance
        node, other = self.mu_nodes()
        own, cross = ("MUA", "INP"), ("MUB", "INN")
        if node == "xn":
            own, cross = cross, own
        if u.fingers == 4:
            pattern = [own, own, own, cross]
            gates = [Gate(device, net, u.w, u.l, "top") for device, net in pattern]
        else:
            pattern = [cross if i % 4 == (2 if i // 4 % 2 == 0 else 1) else own for i in range(u.fingers)]
            gates = [Gate(device, net, u.w, u.l, "top", 1 if (device, net) == cross else 0)
                     for device, net in pattern]
        caps = cap_fingers(u.fingers, u.caps)
        level = 0 if u.fingers == 4 else 1
        dummy = [Gate("MUC", self.dummy_input(), u.w, u.l, "top", level) if i in caps
                 else Gate("MUD", "VSS", u.w, u.dummy_l, "top") for i in range(len(pattern))]
        source, drain, drain_other = self.source, self.drain(node), self.drain(other)
        nets = [source if i % 2 == 0 else drain for i in range(u.fingers + 1)]
        mu = Strip(NFET, nets, gates)
        # the regions on either side of each capacitor finger are the drain's
        covered = range(caps.start, caps.stop + 1) if caps else range(0)
        off_nets = [drain_other if net == drain or i in covered else net for i, net in enumerate(nets)]
        off = Strip(NFET, off_nets, dummy)
        least = dict(enumerate(max(a, b) for a, b in zip(mu.lengths, off.lengths)))
        mu = Strip(NFET, mu.nets, mu.gates, least=least)
        off = Strip(NFET, off.nets, off.gates, least=least)
        return [mu, off] if node == "xp" else [off, mu]

    def _nor_strips(self):
        """Outputs at the ends, buffers and NOR latch in the middle, as aligned (PMOS, NMOS) pairs."""
        g = self._gate
        riser = {0: RISER}
        p_out = Strip(PFET, ["OUTP", "VDD"], [g("MOP1", "top")], least=riser)
        # The buffers' heads sit one level up, so that s and r reach the NOR
        # gates on met1 under them.
        p_mid = Strip(PFET, ["s", "VDD", "sp2", "qb"], [g("MBP1", "top", 1), g("MSP2A", "top"), g("MSP2B", "top")],
                      bare={"sp2"}, least={0: RISER, 3: RISER})
        p_mid_r = Strip(PFET, ["r", "VDD", "sp1", "q"], [g("MBP2", "top", 1), g("MSP1A", "top"), g("MSP1B", "top")],
                        bare={"sp1"}, least={0: RISER, 3: RISER})
        p_out_r = Strip(PFET, ["OUTN", "VDD"], [g("MOP2", "top")], least=riser)
        n_out = Strip(NFET, ["OUTP", "VSS"], [g("MON1")], least=riser)
        n_mid = Strip(NFET, ["s", "VSS", "qb", "VSS"], [g("MBN1"), g("MSN2A"), g("MSN2B")],
                      least={0: RISER, 2: RISER})
        n_mid_r = Strip(NFET, ["r", "VSS", "q", "VSS"], [g("MBN2"), g("MSN1A"), g("MSN1B")],
                        least={0: RISER, 2: RISER})
        n_out_r = Strip(NFET, ["OUTN", "VSS"], [g("MON2")], least=riser)
        return [(p_out, n_out), (p_mid, n_mid), (p_mid_r, n_mid_r), (p_out_r, n_out_r)]

    def _nand_strips(self):
        """Outputs at the ends, the two NANDs back to back in the middle, as aligned (PMOS, NMOS) pairs."""
        g = self._gate
        riser = {0: RISER}
        p_out = Strip(PFET, ["OUTN", "VDD"], [g("MOP2", "top")], least=riser)
        p_mid = Strip(PFET, ["VDD", "a", "VDD", "b", "VDD"],
                      [g("MSPA2", "top"), g("MSPA1", "top"), g("MSPB1", "top"), g("MSPB2", "top")],
                      least={1: RISER, 3: RISER})
        p_out_r = Strip(PFET, ["OUTP", "VDD"], [g("MOP1", "top")], least=riser)
        n_out = Strip(NFET, ["OUTN", "VSS"], [g("MON2")], least=riser)
        n_mid = Strip(NFET, ["a", "na", "VSS", "nb", "b"],
                      [g("MSNA2"), g("MSNA1"), g("MSNB1"), g("MSNB2")],
                      bare={"na", "nb"}, least={0: RISER, 4: RISER})
        n_out_r = Strip(NFET, ["OUTP", "VSS"], [g("MON1")], least=riser)
        return [(p_out, n_out), (p_mid, n_mid), (p_out_r, n_out_r)]

    # -----------------------------------------------------------------------
    # Circuit view
    # -----------------------------------------------------------------------

    def circuit(self):
        count = {name: 0 for name in self.devices}
        for strips in self.rows.values():
            for strip in strips:
                for k, gate in enumerate(strip.gates):
                    ends = {strip.nets[k], strip.nets[k + 1]}
                    for device, net, _, _ in gate.channels():
                        if device not in self.devices:
                            raise ValueError(f"{self.name}: channel of unknown device {device}")
                        d = self.devices[device]
                        width = gate.w if device == gate.device else gate.bridge.w
                        if (d.kind, d.w, d.l) != (strip.kind, width, gate.l):
                            raise ValueError(f"{self.name}: {device} is drawn at another size or kind")
                        if ends != {d.drain, d.source} or net != d.gate:
                            raise ValueError(f"{self.name}: a channel of {device} is wired to "
                                             f"{sorted(ends)} and {net}")
                        count[device] += 1
        return self._counted_circuit(count)

    # -----------------------------------------------------------------------
    # Layout view
    # -----------------------------------------------------------------------

    def layout(self):
        self.circuit()
        shapes = Shapes()
        wires = Wires(shapes)
        plan = _Plan(self, shapes, wires)
        return plan.draw()


class _Plan:
    """Positions and wiring of one core."""

    def __init__(self, cell, shapes, wires):
        self.cell = cell
        self.shapes = shapes
        self.wires = wires
        self.drawn = {}

    # -----------------------------------------------------------------------
    # Rows
    # -----------------------------------------------------------------------

    def _place(self, key, strip, x0, y0, mirror=False):
        drawn = strip.draw(x0, y0, mirror, implant=False)
        self.shapes.extend(drawn.shapes)
        self.drawn[key] = drawn
        return drawn

    def _implant(self, drawns, polarity):
        """One implant over every strip of a row, so that no gap between strips is narrower than nsdm.1."""
        layer = "nsdm" if polarity == "n" else "psdm"
        x0 = min(d.diffusion.x0 for d in drawns)
        x1 = max(d.diffusion.x1 for d in drawns)
        y0 = min(d.diffusion.y0 for d in drawns)
        y1 = max(d.diffusion.y1 for d in drawns)
        self.shapes.add(layer, Box(x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT))

    def _row(self, strips, y0, key, mirrors):
        """Strips side by side about x = 0, each drawn mirrored where its flag says."""
        gap = CENTRE_GAP
        widths = [s.width for s in strips]
        total = sum(widths) + gap * (len(strips) - 1)
        x = -total // 2 // 5 * 5
        placed = []
        for index, (strip, mirror) in enumerate(zip(strips, mirrors)):
            placed.append(self._place(f"{key}{index}", strip, x, y0, mirror))
            x += strip.width + gap
        return placed

    def draw(self):
        cell = self.cell
        integration = cell.rows["integration"]
        reset = cell.rows["reset"][0]
        logic_p = cell.rows["logic_p"]
        logic_n = cell.rows["logic_n"]
        wires = self.wires

        # integration row, the two halves mirrored about the centre
        left, right = integration
        if left.width != right.width:
            raise ValueError(f"{cell.name}: the two integration strips differ in width")
        self.i_left = self._place("i_left", left, -CENTRE_GAP // 2 - left.width, 0)
        self.i_right = self._place("i_right", right, CENTRE_GAP // 2, 0, mirror=True)
        top_i = max(s.gates[k].height for s in integration for k in range(len(s.gates)))

        # Mu and its dummy above the integration row, under one implant with it
        self.mu = []
        clearance = HEAD_TO_TAP
        if "mu" in cell.rows:
            top_i, levels = self._mu_row(top_i)
            clearance += levels * HEAD_STEP
        self._implant([self.i_left, self.i_right, *self.mu], "n")

        # n-well rows
        self.ring_n_bottom = top_i + max(clearance, 2 * IMPLANT + IMPLANT_SPACE)
        y_reset = self.ring_n_bottom + TAP + HEAD_TO_TAP
        self.reset = self._place("reset", reset, -reset.width // 2 // 5 * 5, y_reset)
        self._implant([self.reset], "p")
        self.y_reset = y_reset
        top_reset = y_reset + max(g.w for g in reset.gates)
        levels = max(g.level for g in reset.gates if g.head == "top")
        # the VDD strip clears the top heads' via pads on met1 and their li1 pads with its own contacts
        heads = top_reset + HEAD_Y + levels * HEAD_STEP
        self.y_vdd = max(heads + VIA1_HALF + rule("m1.2") + VDD_STRIP // 2,
                         heads + LI1_PAD[1] + rule("li.3"))
        y_logic_p = self.y_vdd + VDD_STRIP // 2 + 300
        self.logic_p = self._row(logic_p, y_logic_p, "logic_p", cell.mirrors)
        self._implant(self.logic_p, "p")
        self.y_logic_p = y_logic_p
        top_p = y_logic_p + max(g.w for s in logic_p for g in s.gates)
        levels_p = max(g.level for s in logic_p for g in s.gates)
        self.ring_n_top = top_p + HEAD_TO_TAP + levels_p * HEAD_STEP
        first = top_p + HEAD_Y + VIA1_HALF + rule("m2.2") + VIA2_HALF
        self.tracks = {net: first + k * TRACK_PITCH for k, net in enumerate(TRACKED[cell.latch])}
        y_logic_n = max(self.ring_n_top + TAP + HEAD_TO_TAP,
                        max(self.tracks.values()) + VIA2_HALF + rule("m2.2") + VIA1_HALF + HEAD_Y)
        self.logic_n = self._row(logic_n, y_logic_n, "logic_n", cell.mirrors)
        self._implant(self.logic_n, "n")
        self.y_logic_n = y_logic_n
        top_n = y_logic_n + max(g.w for s in logic_n for g in s.gates)
        self.ring_p_top = top_n + rule("poly.6")
        bottom_levels = max(g.level for s in integration for g in s.gates)
        self.ring_p_bottom = -(HEAD_TO_TAP + bottom_levels * HEAD_STEP)

        # ring spans
        nwell_rows = [self.reset] + self.logic_p
        self.n_left = min(d.diffusion.x0 for d in nwell_rows) - 300 - TAP
        self.n_right = max(d.diffusion.x1 for d in nwell_rows) + 300 + TAP
        outer = [self.i_left, self.i_right] + self.mu + self.logic_n
        self.p_left = min([d.diffusion.x0 - 300 for d in outer] + [self.n_left - 180 - 130 - 60]) - TAP
        self.p_right = max([d.diffusion.x1 + 300 for d in outer] + [self.n_right + 180 + 130 + 60]) + TAP

        self._integration_wiring()
        self._reset_wiring()
        if self.mu:
            self._mu_wiring()
        self._logic_wiring()
        rings = self._rings()
        ports = self._ports()

        groups = [("n", d.diffusion) for d in (self.i_left, self.i_right, *self.mu, *self.logic_n)]
        groups += [("p", d.diffusion) for d in (self.reset, *self.logic_p)]
        box = self.shapes.bbox()
        width, height = box.width, box.height
        if cell.frame:
            width, height = max(width, cell.frame[0]), max(height, cell.frame[1])
        reserved = {}
        site_top = self.ring_n_bottom
        room = dict(cell.reserved)
        # the core sits in the middle of its frame, so that both trim sites lie against it
        pad = (width - box.width) // 2 // 5 * 5
        left_room, right_room = room.get("trim_p", 0), room.get("trim_n", 0)
        if room:
            # trim sites beside the integration row, xp's on the left and xn's on the right
            reserved["trim_p"] = Box(box.x0 - left_room, box.y0, box.x0, site_top)
            reserved["trim_n"] = Box(box.x1, box.y0, box.x1 + right_room, site_top)
        x0 = box.x0 - left_room - pad
        self.shapes.add("boundary", Box(x0, box.y0, x0 + left_room + width + right_room, box.y0 + height))
        return Layout(self.shapes, ports, rings, groups, reserved, wires.usage)

    # -----------------------------------------------------------------------
    # Integration row
    # -----------------------------------------------------------------------

    def _integration_wiring(self):
        w = self.wires
        left, right = self.i_left, self.i_right

        drain_form = self.cell.clock == "drain"
        if not drain_form:
            self._tail_wire()

        # dummy gates and the VSS ends, tied to the ring sides on li1
        for drawn, side in ((left, -1), (right, 1)):
            vss = drawn.region("VSS")
            edge = self.p_left + TAP // 2 if side < 0 else self.p_right - TAP // 2
            if self.mu or drain_form:
                # The VSS end carries the pair's current, and in the tail form Mu's
                # too, so it reaches the ring on met1 as well. In the drain form
                # each input device's source sees this path alone.
                y = _contact_y(vss)
                w.hline("VSS", "li1", y, vss.x, edge)
                w.mcon("VSS", vss.x, y)
                w.hline("VSS", "met1", y, vss.x, edge)
                if self.mu:
                    continue
            head = drawn.head("VSS")
            w.vline("VSS", "li1", vss.x, vss.high, head.y + 85)
            w.hline("VSS", "li1", head.y, head.x, edge, width=rule("licon.1"))

        self._integration_risers()

    def _tail_wire(self):
        w = self.wires
        left, right = self.i_left, self.i_right
        # tail halves joined over the row on met1
        tail_left, tail_right = left.region("tail"), right.region("tail")
        # the tail wire clears the via pads of the narrow drains and stays on the tail contacts
        narrow = max(_contact_y(r) for r in (left.region("xp"), left.region("rn")))
        lowest = narrow + VIA1_HALF + rule("m1.2") + 70
        highest = tail_left.high + rule("li.5") - LICON // 2
        self.y_tail = max(lowest, min(highest, tail_left.high - 250))
        if self.y_tail > highest:
            raise ValueError(f"{self.cell.name}: the tail contacts end at {tail_left.high} nm, too low for the "
                             f"tail wire above the drains' via pads")
        for region in (tail_left, tail_right):
            w.mcon("tail", region.x, self.y_tail)
        w.hline("tail", "met1", self.y_tail, tail_left.x, tail_right.x)

    def _integration_risers(self):
        w = self.wires
        left, right = self.i_left, self.i_right

        # drains carried up on met2
        for drawn, net in ((left, "xp"), (left, "rn"), (right, "xn"), (right, "rp")):
            region = drawn.region(net)
            w.stack(net, region.x, _contact_y(region), "li1", "met2")

        # latch NMOS gates from the far side: rp on head level 0, rn on level 1
        rp, rn = right.region("rp"), left.region("rn")
        head_p, head_n = left.head("rp"), right.head("rn")
        for net, region, head in (("rp", rp, head_p), ("rn", rn, head_n)):
            w.vline(net, "met2", region.x, _contact_y(region), head.y)
            w.via1(net, region.x, head.y)
            if self.cell.clock == "drain":
                # on li1 from the riser, so that no met1 pad of a latch gate lies
                # beside a drain switch's via stack
                w.mcon(net, region.x, head.y)
                w.hline(net, "li1", head.y, region.x, head.x)
                continue
            w.hline(net, "met1", head.y, region.x, head.x)
            w.mcon(net, head.x, head.y)

        # inputs down to their pins below the ring
        self.pin_y = self.ring_p_bottom - TAP - 400
        for drawn, net in ((left, "INP"), (right, "INN")):
            head = drawn.head(net)
            w.stack(net, head.x, head.y, "li1", "met2")
            w.vline(net, "met2", head.x, head.y, self.pin_y)

        self.clk_heads = [left.head("CLK"), right.head("CLK")]
        if self.cell.clock == "drain":
            # Each input rises to Mu over its strip's VSS end, on the far side of
            # the input device from the clock switch, and the clock leaves its
            # heads on met3, so that no input runs beside the clock on one layer.
            self.input_x = {}
            for drawn, net in ((left, "INP"), (right, "INN")):
                head, vss = drawn.head(net), drawn.region("VSS")
                self.input_x[net] = vss.x
                if self.mu:
                    reach = WIDTH_MET2 // 2 if vss.x > head.x else -(WIDTH_MET2 // 2)
                    w.hline(net, "met2", head.y, head.x, vss.x + reach, width=VIA1_PAD[1])

    # -----------------------------------------------------------------------
    # Mu and its dummy
    # -----------------------------------------------------------------------

    def _mu_row(self, top_i):
        """Places the Mu and dummy strips; gives their top and their highest head level."""
        left, right = self.cell.rows["mu"]
        if left.width != right.width:
            raise ValueError(f"{self.cell.name}: the Mu and dummy strips differ in width")

        # The tail line runs on li1 between the rows, a li1 space above the
        # integration columns and below the Mu strips' drain columns.
        columns = [r for d in (self.i_left, self.i_right) for r in d.regions if r.contacted]
        self.y_tail_li = max(r.high for r in columns) + rule("li.5") + rule("li.3") + LICON // 2
        probe = left.draw(0, 0, implant=False)
        drain_li = min(r.low for r in probe.regions if r.contacted) - rule("li.5")
        # the tail strap's met1 pads clear the drain line's via and mcon pads
        drain_y = _contact_y(next(r for r in probe.regions if r.contacted and r.net != self.cell.source))
        strap = MCON_PAD[1] // 2 + rule("m1.2") + max(MCON_PAD[1], VIA1_PAD[1]) // 2
        y_mu = max(top_i + rule("difftap.3"),
                   top_i + 2 * rule("poly.8") + rule("poly.2"),
                   self.y_tail_li + LICON // 2 + rule("li.3") - drain_li,
                   self.y_tail_li + strap - drain_y)
        y_mu = -(-y_mu // 5) * 5

        self.mu_left = self._place("mu_left", left, -CENTRE_GAP // 2 - left.width, y_mu)
        self.mu_right = self._place("mu_right", right, CENTRE_GAP // 2, y_mu, mirror=True)
        self.mu = [self.mu_left, self.mu_right]
        top = y_mu + max(g.height for s in (left, right) for g in s.gates)
        levels = max(g.level for s in (left, right) for g in s.gates)
        return top, levels

    def _mu_wiring(self):
        w = self.wires
        cell = self.cell
        node, _ = cell.mu_nodes()
        halves = [(self.i_left, self.mu_left, "xp", "INP", 0), (self.i_right, self.mu_right, "xn", "INN", 1)]

        drain_form = cell.clock == "drain"
        source = cell.source
        inputs = {}
        for drawn, _, net, net_in, index in halves:
            head = drawn.head(net_in)
            if drain_form:
                inputs[net_in] = (self.input_x[net_in], head.y)
                continue
            # each input raised between the clock riser and the node riser of its half
            x = (self.clk_x[index] + drawn.region(net).x) // 2 // 5 * 5
            w.hline(net_in, "met2", head.y, head.x, x)
            inputs[net_in] = (x, head.y)

        for drawn, strip, net, net_in, index in halves:
            # sources: the integration column up and the strip's columns down, joined on li1
            # (the tail, or in the drain form VSS, whose line reaches the ring side)
            start = drawn.region(source)
            xs = [start.x]
            w.vline(source, "li1", start.x, start.high, self.y_tail_li + LICON // 2)
            for region in strip.regions:
                if region.net == source:
                    w.vline(source, "li1", region.x, self.y_tail_li - LICON // 2, region.low)
                    xs.append(region.x)
            # Mu's current would see a few hundred ohms of li1, so a met1 strap doubles the line
            # columns closer than one mcon pitch share the nearer cut
            kept = []
            for x in sorted(xs):
                if not kept or x - kept[-1] >= rule("ct.1") + rule("ct.2"):
                    kept.append(x)
                    w.mcon(source, x, self.y_tail_li, wide=True)
            if drain_form:
                # the VSS line runs on to the ring side, whose own contacts it meets
                xs.append(self.p_left + TAP // 2 if index == 0 else self.p_right - TAP // 2)
            w.hline(source, "li1", self.y_tail_li, min(xs) - LICON // 2, max(xs) + LICON // 2)
            # in the drain form the strap takes the mcon pads' height, so that no notch
            # stays between the pads of two near columns
            w.hline(source, "met1", self.y_tail_li, min(xs), max(xs), width=MCON_PAD[1] if drain_form else None)

            # drains: one met1 line onto the node's riser; in the drain form the
            # pair's drain rises on met2 from the integration strip
            drain = cell.drain(net)
            riser = drawn.region(drain)
            drains = [r for r in strip.regions if r.net == drain]
            y = _contact_y(drains[0])
            for region in drains:
                w.mcon(drain, region.x, y)
            xs = [r.x for r in drains] + [riser.x]
            # in the drain form the line takes the via pad's height, so that no notch
            # stays between the riser's pad and a drain's pad beside it
            w.hline(drain, "met1", y, min(xs), max(xs), width=VIA1_PAD[1] if drain_form else None)
            if drain_form:
                low = _contact_y(riser)
                w.stack(drain, riser.x, low, "li1", "met2")
                w.vline(drain, "met2", riser.x, low, y)
            w.via1(drain, riser.x, y)

            if net != node:
                if not any(h.net == net_in for h in strip.heads):
                    # dummy gates to the ring side on li1
                    heads = strip.heads
                    edge = self.p_left + TAP // 2 if index == 0 else self.p_right - TAP // 2
                    xs = [h.x for h in heads] + [edge]
                    w.hline("VSS", "li1", heads[0].y, min(xs), max(xs))
                    continue
                # Beside capacitor fingers each off gate takes VSS from the source
                # region at its side on li1; the capacitor gates join Mu's
                # other-input line on met1 (below).
                sources = [r for r in strip.regions if r.net == source]
                for head in strip.heads:
                    if head.net != "VSS":
                        continue
                    region = min(sources, key=lambda r: abs(r.x - head.x))
                    w.vline("VSS", "li1", region.x, region.high, head.y)
                    w.hline("VSS", "li1", head.y, min(region.x, head.x) - LICON // 2,
                            max(region.x, head.x) + LICON // 2, width=LI1_PAD[1])
                continue

            # Mu gates: own heads on li1 to the own input, the other input's on met1
            own = [h for h in strip.heads if h.net == net_in]
            x_own, y_own = inputs[net_in]
            xs = [h.x for h in own] + [x_own]
            # in the drain form the line takes the pads' height, so that no notch
            # stays between a head and the riser's stack beside it
            w.hline(net_in, "li1", own[0].y, min(xs) - LICON // 2, max(xs) + LICON // 2,
                    width=LI1_PAD[1] if drain_form else None)
            w.stack(net_in, x_own, own[0].y, "li1", "met2")
            w.vline(net_in, "met2", x_own, y_own, own[0].y)

            other = "INN" if net_in == "INP" else "INP"
            cross = [h for h in strip.heads if h.net == other]
            x_other, y_other = inputs[other]
            # the dummy's capacitor gates, on the same level, share the line
            dummy = halves[1 - index][1]
            caps = [h for h in dummy.heads if h.net == other]
            if any(h.y != cross[0].y for h in caps):
                raise ValueError(f"{cell.name}: the dummy's capacitor heads miss Mu's other-input line")
            for head in cross + caps:
                w.mcon(other, head.x, head.y)
            xs = [h.x for h in cross + caps] + [x_other]
            # beside capacitor heads the line takes the via pad's height, so that
            # no notch stays between a head's mcon pad and the riser's via pad
            w.hline(other, "met1", cross[0].y, min(xs), max(xs), width=VIA1_PAD[1] if caps else None)
            w.via1(other, x_other, cross[0].y)
            w.vline(other, "met2", x_other, y_other, cross[0].y)

    # -----------------------------------------------------------------------
    # Reset and latch PMOS
    # -----------------------------------------------------------------------

    def _reset_wiring(self):
        w = self.wires
        reset = self.reset
        left, right = self.i_left, self.i_right
        jog = self.ring_n_bottom + TAP // 2

        # drains from the integration row, each with one jog over the ring side; in
        # the drain form the latch nodes jog one step higher, clear of the
        # integration nodes' jogs
        for drawn, net in ((left, "xp"), (left, "rn"), (right, "xn"), (right, "rp")):
            low = drawn.region(net)
            high = reset.region(net)
            y = jog + LATCH_JOG if self.cell.clock == "drain" and net in ("rn", "rp") else jog
            w.path(net, "met2", [(low.x, _contact_y(low)), (low.x, y), (high.x, y), (high.x, _contact_y(high))])
            w.stack(net, high.x, _contact_y(high), "li1", "met2")

        # clock: each switch head up to the reset heads, outside the xp and xn risers
        heads = [h for h in reset.heads if h.net == "CLK"]
        y = heads[0].y
        # in the drain form the clock drops onto the reset line through via2, whose met2 pad is wider
        pad = VIA2_PAD_MET2[0] if self.cell.clock == "drain" else VIA1_PAD[0]
        reach = pad // 2 + rule("m2.2") + 70
        self.clk_x = []
        for head, riser in zip(self.clk_heads, (reset.region("xp"), reset.region("xn"))):
            side = -1 if head.x < 0 else 1
            x = head.x if side * (head.x - riser.x) >= reach else riser.x + side * reach
            if self.cell.clock == "drain":
                # the drain switch's head rises on met3 and drops onto the reset line
                w.stack("CLK", head.x, head.y, "li1", "met3")
                w.path("CLK", "met3", [(head.x, head.y), (head.x, y), (x, y)])
                # a li1 arm reaches the level of the latch head beside the switch, so
                # that CLK's coupling to rn comes nearer its coupling to rp, whose
                # latch head shares the level of the other switch's head
                latch = self.i_left.head("rp") if side < 0 else self.i_right.head("rn")
                if latch.y != head.y:
                    w.vline("CLK", "li1", head.x, latch.y, head.y)
                    w.pad("CLK", "li1", head.x, latch.y, LI1_PAD)
                w.stack("CLK", x, y, "met1", "met3")
                self.clk_x.append(x)
                continue
            w.mcon("CLK", head.x, head.y)
            if x != head.x:
                w.hline("CLK", "met1", head.y, head.x, x)
            w.via1("CLK", x, head.y)
            w.vline("CLK", "met2", x, head.y, y)
            w.via1("CLK", x, y)
            self.clk_x.append(x)
        for head in heads:
            w.mcon("CLK", head.x, head.y)
        w.hline("CLK", "met1", y, min(self.clk_x), max(self.clk_x))

        # VDD: the middle region down to the ring, the outer ones up to the VDD strip
        vdd = [r for r in reset.regions if r.net == "VDD"]
        middle = min(vdd, key=lambda r: abs(r.x))
        w.vline("VDD", "li1", middle.x, self.ring_n_bottom + TAP // 2, middle.high)
        for region in vdd:
            if region is not middle:
                w.vline("VDD", "li1", region.x, region.low, self.y_vdd)
                w.mcon("VDD", region.x, self.y_vdd)
        w.hline("VDD", "met1", self.y_vdd, self.n_left + TAP // 2, self.n_right - TAP // 2, width=VDD_STRIP)

        # latch PMOS gates from the far side: rp on head level 0, rn on level 1
        for net, other in (("rp", "rn"), ("rn", "rp")):
            region = reset.region(net)
            head = reset.head(net)
            w.vline(net, "met2", region.x, _contact_y(region), head.y)
            w.via1(net, region.x, head.y)
            w.hline(net, "met1", head.y, region.x, head.x)
            w.mcon(net, head.x, head.y)

    # -----------------------------------------------------------------------
    # Logic
    # -----------------------------------------------------------------------

    def _logic_wiring(self):
        w = self.wires

        # VDD and VSS straps to the VDD strip and the outer ring
        for drawn in self.logic_p:
            for region in drawn.regions:
                if region.net == "VDD" and region.contacted:
                    w.vline("VDD", "li1", region.x, self.y_vdd, region.high)
                    w.mcon("VDD", region.x, self.y_vdd)
        top = self.ring_p_top + TAP // 2
        for drawn in self.logic_n:
            for region in drawn.regions:
                if region.net == "VSS" and region.contacted:
                    w.vline("VSS", "li1", region.x, region.low, top)

        # gate columns from each PMOS head up to the NMOS head above it
        columns = {}
        heads = {}
        for top_row, bottom_row in zip(self.logic_p, self.logic_n):
            for head_p, head_n in zip(top_row.heads, bottom_row.heads):
                if head_p.net != head_n.net or head_p.x != head_n.x:
                    raise ValueError(f"{self.cell.name}: logic gate of {head_p.net} is not in one column")
                for head in (head_p, head_n):
                    w.stack(head.net, head.x, head.y, "li1", "met2")
                columns.setdefault(head_p.net, []).append(head_p.x)
                heads.setdefault(head_p.net, []).append(head_p)
                w.vline(head_p.net, "met2", head_p.x, head_p.y, head_n.y)
        self.columns = columns

        # drains carried on met2 risers; an NMOS drain that shares a column with
        # its PMOS drain takes the PMOS region's centre, which moves by half the
        # difference of their gate lengths, on a widened li1 strap
        paired = {}
        for top_row, bottom_row in zip(self.logic_p, self.logic_n):
            for top_region, bottom_region in zip(top_row.regions, bottom_row.regions):
                if top_region.net == bottom_region.net and top_region.net not in ("VDD", "VSS"):
                    paired[top_region.net] = top_region.x
        risers = {}
        for drawn in self.logic_p + self.logic_n:
            for region in drawn.regions:
                if region.net in ("VDD", "VSS") or not region.contacted:
                    continue
                x = paired.get(region.net, region.x)
                if abs(x - region.x) > (region.x1 - region.x0) // 2 - LICON:
                    raise ValueError(f"{self.cell.name}: the {region.net} drains are too far apart for one column")
                y = _contact_y(region)
                if x != region.x:
                    w.rect(region.net, "li1", Box(min(x, region.x) - LICON // 2, region.low - rule("li.5"),
                                                  max(x, region.x) + LICON // 2, region.high + rule("li.5")))
                w.stack(region.net, x, y, "li1", "met2")
                risers.setdefault(region.net, []).append((x, y))

        self.paired = paired

        # drains of one column joined straight
        for net in paired:
            (x_a, y_a), (x_b, y_b) = sorted(risers[net], key=lambda item: item[1])
            w.vline(net, "met2", x_a, y_a, y_b)

        # s and r join their NOR gates on met1 under the buffer heads
        for net in ("s", "r"):
            if net not in paired:
                continue
            x = paired[net]
            head = min(heads[net], key=lambda h: abs(h.x - x))
            w.via1(net, x, head.y)
            w.hline(net, "met1", head.y, x, head.x)

        # crossed latch nets on met3 tracks between the two logic rows
        for net, y in self.tracks.items():
            xs = []
            for x, y0 in risers[net]:
                w.vline(net, "met2", x, y0, y)
                w.via2(net, x, y)
                xs.append(x)
            for x in columns[net]:
                w.via2(net, x, y)
                xs.append(x)
            w.hline(net, "met3", y, min(xs) - VIA2_PAD_MET3[0] // 2, max(xs) + VIA2_PAD_MET3[0] // 2)

        # latch nodes from the reset row to their logic columns
        reset = self.reset
        for net in ("rn", "rp"):
            region = reset.region(net)
            column = columns[net][0]
            head = heads[net][0]
            w.path(net, "met2", [(region.x, reset.head(net).y), (region.x, self.y_vdd), (column, self.y_vdd),
                                 (column, head.y)])

    # -----------------------------------------------------------------------
    # Rings and ports
    # -----------------------------------------------------------------------

    def _rings(self):
        rings = []
        outer_p = Box(self.p_left, self.ring_p_bottom - TAP, self.p_right, self.ring_p_top + TAP)
        self.shapes.extend(prim.draw_ring(outer_p, "p"))
        rings.append((outer_p, "p", "VSS"))
        outer_n = Box(self.n_left, self.ring_n_bottom, self.n_right, self.ring_n_top + TAP)
        self.shapes.extend(prim.draw_ring(outer_n, "n"))
        rings.append((outer_n, "n", "VDD"))
        self.outer_p, self.outer_n = outer_p, outer_n
        return rings

    def _ports(self):
        ports = {}
        w = self.wires

        def pin(net, layer, box):
            self.shapes.add(f"{layer}.pin", box)
            self.shapes.label(f"{layer}.label", net, snap((box.x0 + box.x1) / 2), snap((box.y0 + box.y1) / 2))
            ports[net] = box

        p, n = self.outer_p, self.outer_n
        pin("VSS", "met1", centred((p.x0 + p.x1) // 2 // 5 * 5, p.y0 + TAP // 2, p.width - 2 * 45, RING_MET1))
        pin("VDD", "met1", centred((n.x0 + n.x1) // 2 // 5 * 5, n.y1 - TAP // 2, n.width - 2 * 45, RING_MET1))
        for net in ("INP", "INN"):
            head = (self.i_left if net == "INP" else self.i_right).head(net)
            pin(net, "met2", Box(head.x - 70, self.pin_y, head.x + 70, self.pin_y + 300))
        x = self.clk_x[0]
        y = self.ring_n_bottom + TAP // 2
        if self.cell.clock == "drain":
            # on the via pads where the clock drops onto the reset line
            y = self.reset.head("CLK").y
        pin("CLK", "met2", Box(x - 70, y - 150, x + 70, y + 150))
        for net in ("OUTP", "OUTN"):
            x = self.paired[net]
            y = self.ring_n_top + TAP // 2
            pin(net, "met2", Box(x - 70, y - 150, x + 70, y + 150))
        return ports


def cap_fingers(fingers, caps):
    """Fingers of the dummy strip drawn as capacitors: one run, nearest the middle.

    The strip's regions alternate between the source (even) and the drain
    (odd). A capacitor finger has the drain on both sides, so the run turns
    its regions into the drain, and it starts and ends where every off finger
    beside it still lies between the source and the drain.
    """
    if caps == 0:
        return range(0)
    starts = [s for s in range(fingers - caps + 1)
              if (s == 0 or s % 2) and (s + caps == fingers or (s + caps) % 2)]
    start = min(starts, key=lambda s: (abs(2 * s + caps - fingers), s))
    return range(start, start + caps)


def _contact_y(region):
    """Centre of a region's contacts, where its via stack sits."""
    return (region.low + region.high) // 2 // 5 * 5
