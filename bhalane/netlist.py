"""Netlist lines shared by the block generators."""


def device(name, drain, gate, source, kind, fins, why):
    """One ASAP7 LVT FinFET with its sizing reason, bulk on its own rail."""
    bulk = "vdd" if kind == "p" else "vss"
    model = "pmos_lvt" if kind == "p" else "nmos_lvt"
    return f"N{name} {drain} {gate} {source} {bulk} {model} l=20n nfin={fins} $ {why}"
