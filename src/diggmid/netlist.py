"""Reference SPICE written from the topology, never from drawn geometry."""

from diggmid.pdk import device


def format_size(value):
    return f"{value:.4g}"


def leaf_subckt(record):
    dev = device(record.device)
    ports = " ".join(record.ports)
    terminals = " ".join(record.ports)
    lines = [
        f".subckt {record.name} {ports}",
        f"XM1 {terminals} {dev.model} W={format_size(record.w)} L={format_size(record.l)} nf=1 m=1",
        f".ends {record.name}",
    ]
    return "\n".join(lines) + "\n"


def write_leaf(record, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {record.name}: one finger of {record.device}, written by diggmid.netlist\n\n"
                    + leaf_subckt(record))
