"""Coarse and fine codes of the six comparators, read from the levels of the macro's trim pins."""

from waves import BenchError

COMPARATORS = 6
BITS_EACH = 10


def read_levels(path):
    """The table that a deck writes: a header line, then one line a trim pin, its index and its level."""
    try:
        with open(path) as stream:
            lines = stream.read().split("\n")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    rows = [line.split() for line in lines[1:] if line.strip()]
    levels = {}
    for row in rows:
        try:
            if len(row) != 2:
                raise ValueError
            index, level = int(row[0]), float(row[1])
        except ValueError:
            raise BenchError(f"{path}: cannot read the line '{' '.join(row)}'") from None
        if index in levels:
            raise BenchError(f"{path}: trim pin {index} appears twice")
        levels[index] = level
    if sorted(levels) != list(range(COMPARATORS * BITS_EACH)):
        raise BenchError(f"{path} does not hold exactly trim pins 0 to {COMPARATORS * BITS_EACH - 1}")
    return [levels[index] for index in range(COMPARATORS * BITS_EACH)]


def logic_value(level, vdd):
    """A pin between a fifth and four fifths of the supply has no logic value."""
    if level < 0.2 * vdd:
        return 0
    if level > 0.8 * vdd:
        return 1
    raise BenchError(f"a trim pin sits at {level:.3f} V, between logic levels")


def signed(bits):
    """Magnitude in the four low bits, least significant first, and the sign in the fifth."""
    magnitude = sum(bit << weight for weight, bit in enumerate(bits[:4]))
    return ("-" if bits[4] else "+") + str(magnitude)


def decode(levels, vdd):
    """Signed coarse and fine code of every comparator, as text, comparator 1 first.

    Comparator k holds pins 10(k-1) to 10(k-1)+9: coarse magnitude and sign, then fine magnitude
    and sign. A set sign bit with zero magnitude reads -0."""
    if len(levels) != COMPARATORS * BITS_EACH:
        raise BenchError(f"{len(levels)} trim levels, not {COMPARATORS * BITS_EACH}")
    bits = [logic_value(level, vdd) for level in levels]
    codes = []
    for k in range(COMPARATORS):
        own = bits[BITS_EACH * k:BITS_EACH * (k + 1)]
        codes.append((signed(own[:5]), signed(own[5:])))
    return codes


def lines(codes):
    return [f"cal_codes comparator {index} coarse {coarse} fine {fine}"
            for index, (coarse, fine) in enumerate(codes, 1)]
