"""Writes benches/startup_pairs.txt, the device terminal pairs that the startup bench checks."""

STAGE_IN = {1: "VIN", 2: "V1", 3: "V2", 4: "V3"}
STAGE_OUT = {1: "V1", 2: "V2", 3: "V3", 4: "VOUT"}
REST = {1: "V2", 2: "V3", 3: "VOUT", 4: "VAUX"}
PORTS = {"X4A", "X4B", "NW4", "GATE", "P1", "P2", "B1", "B2", "B1N", "B2N"}


def probe(net):
    if net == "0":
        return "0"
    if net == "VIN":
        return "v(vin_pin)"
    if net == "VOUT":
        return "v(vout)"
    if net == "RAIL":
        return "v(xdut.xclkgen.rail)"
    if net in PORTS:
        return f"v(xdut.{net.lower()})"
    return f"v(xdut.xpump.{net.lower()})"


def stage(k):
    low, high, rest = STAGE_IN[k], STAGE_OUT[k], REST[k]
    well = "NW4" if k == 4 else high
    pairs = []
    for branch, other in (("A", "B"), ("B", "A")):
        on_p1 = (k % 2 == 1) == (branch == "A")
        phase, opposite, own = ("P1", "B2", "B1N") if on_p1 else ("P2", "B1", "B2N")
        fly, gn, gp = f"X{k}{branch}", f"GN{k}{branch}", f"GP{k}{branch}"
        # recharge nmos, its keeper and boost capacitor
        pairs += [(gn, low), (gn, fly), (fly, low), (gn, f"GN{k}{other}"), (gn, opposite)]
        # transfer pmos, its keeper and boost capacitor
        pairs += [(gp, fly), (gp, high), (gp, well), (fly, high), (fly, well), (gp, f"GP{k}{other}"), (gp, rest), (gp, own)]
        # flying capacitor
        pairs.append((fly, phase))
    # p-well to deep n-well, n-well to substrate
    pairs += [(low, "VOUT"), (well, "0")]
    return pairs


def main():
    groups = [(f"stage {k}", stage(k)) for k in range(1, 5)]
    groups.append(("stage 4 well, sink and rest level", [
        ("VOUT", "NW4"), ("NW4", "0"), ("GATE", "NW4"), ("GATE", "0"),
        ("XAUXA", "V3"), ("XAUXB", "V3"), ("XAUXA", "VAUX"), ("XAUXB", "VAUX"),
        ("GP4A", "XAUXB"), ("GP4B", "XAUXA"), ("VAUX", "0"), ("XAUXA", "P1"), ("XAUXB", "P2")]))
    groups.append(("clock generator outputs and rail", [
        ("P1", "0"), ("P2", "0"), ("P1", "VIN"), ("P2", "VIN"), ("B1", "0"), ("B2", "0"),
        ("B1N", "0"), ("B2N", "0"), ("RAIL", "0"), ("VOUT", "0")]))

    seen = set()
    lines = ["* written by benches/stress_pairs.py"]
    for title, pairs in groups:
        lines.append(f"* {title}")
        for first, second in pairs:
            key = frozenset((first, second))
            if first == second or key in seen:
                continue
            seen.add(key)
            lines.append(f"{probe(first)} {probe(second)}")
    with open("benches/startup_pairs.txt", "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
