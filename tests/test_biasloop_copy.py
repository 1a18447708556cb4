"""The biasloop bench must hold spice/lna_bias.sp exactly, but for its marked break."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PRODUCT = ROOT / "spice" / "lna_bias.sp"
BENCH = ROOT / "benches" / "biasloop.sp"
BREAK = "$ BREAK"


def subckt_lines(text, name="lna_bias"):
    """Element lines of the first .subckt NAME, without comments, in lower case."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            if inside or lines:
                break
            inside = True
        if inside:
            lines.append(line)
            if words[0] == ".ends":
                return lines
    raise ValueError(f"no complete .subckt {name}")


def split_break(lines):
    kept = [line for line in lines if not line.endswith(BREAK)]
    broken = [line[: -len(BREAK)].split() for line in lines if line.endswith(BREAK)]
    return kept, broken


def normalise(line):
    return " ".join(line.split("$")[0].lower().split())


def check_copy(product_text, bench_text):
    """Raise AssertionError unless the bench copy equals the product but for the break."""
    product = [normalise(line) for line in subckt_lines(product_text)]
    kept, broken = split_break(subckt_lines(bench_text))
    kept = [normalise(line) for line in kept]

    # the break: one huge inductor vbp-pgx, one huge capacitor into pgx, one AC source
    kinds = sorted(words[0][0].lower() for words in broken)
    assert kinds == ["c", "l", "v"], f"break elements {kinds}"
    for words in broken:
        if words[0][0].lower() == "l":
            assert sorted(words[1:3]) == ["pgx", "vbp"] and float(words[3]) >= 1e3
        if words[0][0].lower() == "c":
            assert "pgx" in words[1:3] and float(words[3]) >= 1e-3
        if words[0][0].lower() == "v":
            assert "ac" in [word.lower() for word in words]

    # pgx appears once outside the break, at the replica's rep_pg pin (third node)
    users = [line for line in kept if "pgx" in line.split()]
    assert len(users) == 1, f"pgx used in {users}"
    words = users[0].split()
    assert words[3] == "pgx" and words[-1] == "bias_replica"
    restored = [line.replace(" pgx ", " vbp ") for line in kept]
    assert restored == product, "bench copy differs from spice/lna_bias.sp"

    # the copy must come first, so that ngspice keeps it over the one that mekra.sp includes
    lowered = bench_text.lower()
    assert lowered.index(".subckt lna_bias") < lowered.index(".include ../spice/mekra.sp")


def test_bench_copy_matches_product():
    check_copy(PRODUCT.read_text(), BENCH.read_text())


@pytest.mark.parametrize(
    "old, new",
    [
        ("xea rep_out vmid vbp", "xea vmid rep_out vbp"),  # EA inputs swapped in the copy
        ("xrep iref en pgx", "xrep iref en vbp"),  # loop not broken
        ("lbrk vbp pgx 1e6", "lbrk vbp pgx 1e-9"),  # break shorted for AC
    ],
)
def test_altered_copy_fails(old, new):
    bench = BENCH.read_text()
    assert old in bench
    with pytest.raises(AssertionError):
        check_copy(PRODUCT.read_text(), bench.replace(old, new))


def test_product_change_fails():
    product = PRODUCT.read_text().replace("xea rep_out vmid vbp", "xea vmid rep_out vbp")
    with pytest.raises(AssertionError):
        check_copy(product, BENCH.read_text())


def test_missing_subckt_fails():
    with pytest.raises(ValueError):
        subckt_lines("* nothing here\n")
