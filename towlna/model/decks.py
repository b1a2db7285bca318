"""ngspice decks of the model bench. Each takes the corner's header and netlist by path."""

CARRIER = 122.5e9

# Stage bias: each stage is fed like in the IP, from the centre taps of its own networks
# through the same rppd feeds and half-inductor resistances (copied from match_in,
# match_inter and match_out, so keep them with those), but over 1 uH chokes, so that at the
# carrier the ports see the stage alone.
_STAGE_FEEDS = {
    "lna_stage1": {"base": ("w=10u l=0.5u", 2.00), "collector": ("w=66u l=0.5u", 2.14)},
    "lna_stage2": {"base": ("w=10u l=0.5u", 2.88), "collector": ("w=40u l=0.5u", 1.61)},
}

# the nodes of each block in the block runs, in the order of its two differential ports
BLOCK_NODES = {
    "lna_stage1": ("s1bp", "s1bn", "s1cp", "s1cn"),
    "lna_stage2": ("s2bp", "s2bn", "s2cp", "s2cn"),
    "match_in": ("mi_rp", "mi_rn", "mi_bp", "mi_bn"),
    "match_inter": ("mm_cp", "mm_cn", "mm_bp", "mm_bn"),
    "match_out": ("mo_cp", "mo_cn", "mo_rp", "mo_rn"),
    "det": ("det_p", "det_n"),
}

_GROUNDED = {"mi_rp", "mi_rn", "mo_rp", "mo_rn", "det_p", "det_n"}


_SUPPLY = """
* supply and reference
Vdd vdd 0 {vdd}
Vref refsup 0 {vdd}
Iref refsup iref 100u
"""


def _sp_control(raw, count):
    """One S-parameter point at the carrier over count ports, written to raw."""
    vectors = " ".join(f"s_{i}_{j}" for i in range(1, count + 1) for j in range(1, count + 1))
    return f"""
.control
set num_threads=1
set filetype=binary
sp lin 1 {CARRIER:g} {CARRIER:g}
write {raw} frequency {vectors}
.endc
.end
"""


def _preamble(title, header, netlist):
    return f"""{title}
.include "{header}"
.include "{netlist}"
{_SUPPLY}Vss vss 0 0
xbias iref ib1 ib2 ibdet ibbuf ibmux vdd vss lna_bias
"""


def _stage(cell, tag, ib):
    base_feed, base_r = _STAGE_FEEDS[cell]["base"]
    collector_feed, collector_r = _STAGE_FEEDS[cell]["collector"]
    return f"""
* {cell} with its bias feeds
X{tag}rb {tag}bt vdd vss rppd {base_feed}
R{tag}bp {tag}bt {tag}fbp {base_r}
R{tag}bn {tag}bt {tag}fbn {base_r}
L{tag}bp {tag}fbp {tag}bp 1u
L{tag}bn {tag}fbn {tag}bn 1u
X{tag}rc {tag}ct vdd vss rppd {collector_feed}
R{tag}cp {tag}ct {tag}fcp {collector_r}
R{tag}cn {tag}ct {tag}fcn {collector_r}
L{tag}cp {tag}fcp {tag}cp 1u
L{tag}cn {tag}fcn {tag}cn 1u
x{tag} {tag}bp {tag}bn {tag}cp {tag}cn {ib} {tag}sense vdd vss {cell}
R{tag}sense {tag}sense 0 1G
"""


def _termination(name, node, coupled, noisy=True):
    """50 ohm from a node to ground, through 1 nF where the node has a DC feed."""
    quiet = "" if noisy else " noisy=0"
    if coupled:
        return f"Rt_{name} t_{name} 0 50{quiet}\nCt_{name} t_{name} {node} 1n\n"
    return f"Rt_{name} {node} 0 50{quiet}\n"


def _port(number, node, coupled):
    if coupled:
        return f"V{number} p{number} 0 dc 0 ac 1 portnum {number} z0 50\nC{number} p{number} {node} 1n\n"
    return f"V{number} {node} 0 dc 0 ac 1 portnum {number} z0 50\n"


def _fixture(header, netlist, title):
    """Every block of the RF chain alone, each with its own bias and feeds."""
    deck = _preamble(title, header, netlist)
    deck += _stage("lna_stage1", "s1", "ib1")
    deck += _stage("lna_stage2", "s2", "ib2")
    deck += """
* networks, with their own taps and feeds
xmi mi_rp mi_rn mi_bp mi_bn vdd vss match_in
xmm mm_cp mm_cn mm_bp mm_bn vdd vss match_inter
xmo mo_cp mo_cn mo_rp mo_rn vdd vss match_out

* detector, biased from lna_bias
xdet det_p det_n det_out ibdet vdd vss det

* sinks of the test blocks, which are not in these runs
Rbuf vdd ibbuf 10k
Rmux vdd ibmux 10k
"""
    return deck


def block_deck(cell, header, netlist):
    """S-parameters at the carrier of one block, between its own ports. The other blocks of
    the fixture are terminated in 50 ohm, so that every run biases the same circuit."""
    deck = _fixture(header, netlist, f"towlna model: {cell} S-parameters at 122.5 GHz")
    deck += "\n* ports on the block, 50 ohm on the others; pads and detector inputs sit at 0 V\n"
    count = 0
    for other, nodes in BLOCK_NODES.items():
        for node in nodes:
            coupled = node not in _GROUNDED
            if other == cell:
                count += 1
                deck += _port(count, node, coupled)
            else:
                deck += _termination(node, node, coupled)
    return deck + _sp_control(f"{cell}.raw", count)


STAGES = {"lna_stage1": "s1", "lna_stage2": "s2"}


def _quiet_fixture(header, netlist, title, driven):
    """The fixture with noiseless 50 ohm terminations, leaving out the driven nodes."""
    deck = _fixture(header, netlist, title)
    deck += "\n* noiseless 50 ohm on every other node\n"
    for cell, nodes in BLOCK_NODES.items():
        for node in nodes:
            if node in driven:
                continue
            deck += _termination(node, node, node not in _GROUNDED, noisy=False)
    return deck


# Capacitance across each stage's input in the second noise run. It turns the source
# admittance by about 10 mS at the carrier, so that the two runs tell the correlation.
NOISE_SHUNT = 13e-15


def noise_deck(header, netlist, shunt=0.0):
    """Noise of each stage at both ports, between 100 ohm differential terminations,
    with the capacitance shunt across each stage's input."""
    driven = [f"{tag}bp" for tag in STAGES.values()]
    deck = _quiet_fixture(header, netlist, "towlna model: stage noise at 122.5 GHz", driven)
    deck += "\n* a source at each stage input, only to name one\n"
    for cell, tag in STAGES.items():
        deck += f"V{tag}in {tag}src 0 dc 0 ac 1\nR{tag}in {tag}src {tag}sb 50 noisy=0\nC{tag}in {tag}sb {tag}bp 1n\n"
        if shunt:
            deck += f"C{tag}shunt_in {tag}bp {tag}bn {shunt:g}\nC{tag}shunt_out {tag}cp {tag}cn {shunt:g}\n"
    suffix = "_shunt" if shunt else ""
    deck += "\n.control\nset num_threads=1\nset filetype=binary\n"
    # A one-point noise run leaves its spectrum as the current plot.
    for cell, tag in STAGES.items():
        for port, (p, n) in (("out", ("cp", "cn")), ("in", ("bp", "bn"))):
            deck += f"noise v({tag}{p}, {tag}{n}) V{tag}in lin 1 {CARRIER:g} {CARRIER:g}\n"
            deck += f"write {tag}_{port}_noise{suffix}.raw frequency onoise_spectrum\n"
    deck += ".endc\n.end\n"
    return deck


# stepped tone of the compression run: available power of each step from a 100 ohm
# differential source, and cycles a step, of which the last half are read
STEP_DBM = (-30, -20, -15, -11, -8, -5, -2, 1)
STEP_CYCLES = 32


def step_ends(count, cycles):
    """End times of the steps of a stepped tone, each cycles carrier periods long."""
    period = 1 / CARRIER
    return [(step + 1) * cycles * period for step in range(count)]


def step_emf(power_dbm):
    """Peak differential EMF of a 100 ohm source that makes power_dbm available."""
    return (8 * 100 * 1e-3 * 10 ** (power_dbm / 10)) ** 0.5


def compression_deck(header, netlist):
    """Both stages driven by one tone whose amplitude rises in steps, each from a
    100 ohm differential source into a 100 ohm differential load."""
    driven = [f"{tag}{node}" for tag in STAGES.values() for node in ("bp", "bn")]
    deck = _quiet_fixture(header, netlist, "towlna model: stage compression, stepped tone at 122.5 GHz", driven)
    deck += "\n* stepped tone: each source adds its step's rise from a whole cycle on, in phase\n"
    for tag in STAGES.values():
        deck += _stepped_source(tag, STEP_DBM, STEP_CYCLES, f"{tag}sbp", f"{tag}sbn")
        deck += f"C{tag}sp {tag}sbp {tag}bp 1n\nC{tag}sn {tag}sbn {tag}bn 1n\n"
    period = 1 / CARRIER
    stop = len(STEP_DBM) * STEP_CYCLES * period
    saved = " ".join(f"v({tag}{node})" for tag in STAGES.values() for node in ("bp", "bn", "cp", "cn"))
    saved += " " + " ".join(f"v(t_{tag}{node})" for tag in STAGES.values() for node in ("cp", "cn"))
    deck += f"""
.control
set num_threads=1
set filetype=binary
save {saved}
tran {period / 40:.6g} {stop:.6g} 0 {period / 40:.6g}
write compression.raw time {saved}
.endc
.end
"""
    return deck


def _amplifier(title, header, netlist, top):
    return f"""{title}
.include "{header}"
.include "{netlist}"
.include "{top}"
{_SUPPLY}
* test controls held in normal operation, test pin load
Vlow low 0 0
Rten low test_en 1k
Rts1 low test_sel1 1k
Rts0 low test_sel0 1k
Cpin test_out 0 10p
Rpin test_out 0 1Meg

xdut rfin_p rfin_n rfout_p rfout_n vdd 0 iref test_en test_sel1 test_sel0 test_out towlna_analog
"""


def _four_ports(raw):
    return f"""
* 50 ohm ports, 1 and 2 at the input, 3 and 4 at the output
V1 rfin_p 0 dc 0 ac 1 portnum 1 z0 50
V2 rfin_n 0 dc 0 ac 1 portnum 2 z0 50
V3 rfout_p 0 dc 0 ac 1 portnum 3 z0 50
V4 rfout_n 0 dc 0 ac 1 portnum 4 z0 50
""" + _sp_control(raw, 4)


def amplifier_deck(header, netlist, top):
    """The whole amplifier's single-ended 4-port at the carrier, set up as the sparam bench."""
    deck = _amplifier("towlna model: whole amplifier 4-port at 122.5 GHz", header, netlist, top)
    return deck + _four_ports("amplifier.raw")


_BALANCED_NOISE = """
* balanced source, 50 ohm a side, 100 ohm differential EMF of 1 V, into noiseless loads
Vsig sig 0 dc 0 ac 1
Esp src_p 0 sig 0 0.5
Esn src_n 0 sig 0 -0.5
Rsp src_p rfin_p 50
Rsn src_n rfin_n 50
Rlp rfout_p 0 50 noisy=0
Rln rfout_n 0 50 noisy=0
"""


def _noise_control(raw):
    return f"""
.control
set num_threads=1
set filetype=binary
noise v(rfout_p, rfout_n) Vsig lin 1 {CARRIER:g} {CARRIER:g}
write {raw} frequency inoise_spectrum onoise_spectrum
.endc
.end
"""


def amplifier_noise_deck(header, netlist, top):
    """The whole amplifier's noise at the carrier, set up as the noise bench."""
    deck = _amplifier("towlna model: whole amplifier noise at 122.5 GHz", header, netlist, top)
    return deck + _BALANCED_NOISE + _noise_control("amplifier_noise.raw")


def _model_preamble(title, header, osdi, card):
    return f"""{title}
.include "{header}"
.control
pre_osdi {osdi}
.endc
{card}
"""


def model_sparam_deck(header, osdi, card):
    """The model's single-ended 4-port at the carrier, ports as in the amplifier deck."""
    deck = _model_preamble("towlna model: model 4-port at 122.5 GHz", header, osdi, card)
    deck += "Nlna rfin_p rfin_n rfout_p rfout_n towlna_corner\n"
    return deck + _four_ports("model_sparam.raw")


def model_noise_deck(header, osdi, card):
    """The model's noise from a balanced 100 ohm source into noiseless loads, as the noise bench."""
    deck = _model_preamble("towlna model: model noise at 122.5 GHz", header, osdi, card)
    deck += _BALANCED_NOISE + "Nlna rfin_p rfin_n rfout_p rfout_n towlna_corner\n"
    return deck + _noise_control("model_noise.raw")


# stepped tone of the model's compression, 1 dB a step
MODEL_STEP_DBM = tuple(range(-45, 1))
MODEL_STEP_CYCLES = 24


def _stepped_source(tag, powers, cycles, plus, minus):
    """Balanced stepped tone from 50 ohm a side into the nodes plus and minus."""
    period = 1 / CARRIER
    text = ""
    for side, sign, node_out in (("p", 1, plus), ("n", -1, minus)):
        node, previous = "0", 0.0
        for step, power in enumerate(powers):
            half = step_emf(power) / 2
            rise, previous = sign * (half - previous), half
            following = f"{tag}e{side}{step}"
            text += f"V{tag}{side}{step} {following} {node} dc 0 sin(0 {rise:.6g} {CARRIER:g} {step * cycles * period:.6g} 0 0)\n"
            node = following
        text += f"R{tag}s{side} {node} {node_out} 50\n"
    return text


def model_compression_deck(header, osdi, card):
    """The model driven by a stepped tone from a 100 ohm differential source into 100 ohm."""
    deck = _model_preamble("towlna model: model compression, stepped tone at 122.5 GHz", header, osdi, card)
    deck += "\n" + _stepped_source("m", MODEL_STEP_DBM, MODEL_STEP_CYCLES, "rfin_p", "rfin_n")
    period = 1 / CARRIER
    stop = len(MODEL_STEP_DBM) * MODEL_STEP_CYCLES * period
    deck += f"""Rlp rfout_p 0 50
Rln rfout_n 0 50
Nlna rfin_p rfin_n rfout_p rfout_n towlna_corner

.control
set num_threads=1
set filetype=binary
save v(rfout_p) v(rfout_n)
tran {period / 40:.6g} {stop:.6g} 0 {period / 40:.6g}
write model_compression.raw time v(rfout_p) v(rfout_n)
.endc
.end
"""
    return deck
