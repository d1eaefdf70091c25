# Switch pairs and latch drivers

from dataclasses import dataclass

from kiepair.devices import MODELS, check_size
from kiepair.netlist import Mos, Subcircuit

NFET = MODELS["nfet_01v8"]
PFET = MODELS["pfet_01v8"]


@dataclass(frozen=True)
class SwitchSize:
    """Finger width and length in um of every switch; bit k has 2^k fingers a side."""
    finger_w: float
    finger_l: float

    def __post_init__(self):
        check_size("nfet_01v8", self.finger_w, self.finger_l)


@dataclass(frozen=True)
class DriverSize:
    """W and L in um of the latch driver's devices, one driver a bit.

    The input inverters make DN and DD from D, and the two cross-coupled
    NAND gates make GP = NAND(DN, GN) and GN = NAND(DD, GP).
    """
    inverter_n: tuple
    inverter_p: tuple
    nand_n: tuple
    nand_p: tuple

    def __post_init__(self):
        for model, size in (("nfet_01v8", self.inverter_n), ("pfet_01v8", self.inverter_p),
                            ("nfet_01v8", self.nand_n), ("pfet_01v8", self.nand_p)):
            if not isinstance(size, tuple) or len(size) != 2:
                raise ValueError(f"a driver size must be a (W, L) pair in um, not {size!r}")
            check_size(model, *size)


SWITCH = SwitchSize(0.42, 0.15)
DRIVER = DriverSize(inverter_n=(0.42, 0.15), inverter_p=(0.84, 0.15), nand_n=(0.42, 1.0), nand_p=(0.84, 0.15))


def bit_nets(prefix, bits):
    return [f"{prefix}{bit}" for bit in range(bits)]


MAX_BITS = 8


def check_bits(bits):
    if isinstance(bits, bool) or not isinstance(bits, int) or not 1 <= bits <= MAX_BITS:
        raise ValueError(f"bits must be a whole number from 1 to {MAX_BITS}, not {bits!r}")
    return bits


def switch_schematic(name, bits, size=SWITCH):
    """One differential pair a bit: the GP side steers N_k to IOUTP, the GN side to IOUTN."""
    check_bits(bits)
    ports = bit_nets("N", bits) + bit_nets("GP", bits) + bit_nets("GN", bits) + ["IOUTP", "IOUTN", "VSS"]
    circuit = Subcircuit(name, ports)
    for bit in range(bits):
        for side, output in (("P", "IOUTP"), ("N", "IOUTN")):
            for finger in range(2 ** bit):
                circuit.add(Mos(f"M{side}{bit}_{finger}", NFET, output, f"G{side}{bit}", f"N{bit}", "VSS",
                                size.finger_w, size.finger_l))
    return circuit


def driver_schematic(name, bits, size=DRIVER):
    """One latch driver a bit, with GP high while D is high."""
    check_bits(bits)
    ports = bit_nets("D", bits) + bit_nets("GP", bits) + bit_nets("GN", bits) + ["VDD", "VSS"]
    circuit = Subcircuit(name, ports)
    for bit in range(bits):
        d, dn, dd = f"D{bit}", f"DN{bit}", f"DD{bit}"
        gp, gn = f"GP{bit}", f"GN{bit}"

        # Add the input inverters
        for stage, (inp, out) in enumerate(((d, dn), (dn, dd)), start=1):
            circuit.add(Mos(f"MI{stage}N{bit}", NFET, out, inp, "VSS", "VSS", *size.inverter_n))
            circuit.add(Mos(f"MI{stage}P{bit}", PFET, out, inp, "VDD", "VDD", *size.inverter_p))

        # Add the cross-coupled NAND gates
        for gate, out, inp, fed in (("A", gp, dn, gn), ("B", gn, dd, gp)):
            stack = f"S{gate}{bit}"
            circuit.add(Mos(f"M{gate}N1{bit}", NFET, out, inp, stack, "VSS", *size.nand_n))
            circuit.add(Mos(f"M{gate}N2{bit}", NFET, stack, fed, "VSS", "VSS", *size.nand_n))
            circuit.add(Mos(f"M{gate}P1{bit}", PFET, out, inp, "VDD", "VDD", *size.nand_p))
            circuit.add(Mos(f"M{gate}P2{bit}", PFET, out, fed, "VDD", "VDD", *size.nand_p))
    return circuit
