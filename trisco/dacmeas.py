"""DAC transfer figures"""
import pathlib
import sys

CODES = 16


def read_transfer(path):
    """Output voltage per code from a two-column wrdata file (code, volts)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    volts = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected code and voltage, got {line!r}")
        try:
            code, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: not numbers: {line!r}") from None
        if abs(code - round(code)) > 1e-6 or not 0 <= round(code) < CODES:
            raise ValueError(f"{path}:{number}: code {fields[0]} out of range")
        volts[round(code)] = value
    if sorted(volts) != list(range(CODES)):
        raise ValueError(f"{path}: codes {sorted(volts)} are not 0 to {CODES - 1}")
    return [volts[code] for code in range(CODES)]


def linearity(volts):
    """LSB, worst DNL and INL (end-point fit, in LSB) and monotonicity."""
    if len(volts) < 2:
        raise ValueError("need at least two codes")
    lsb = (volts[-1] - volts[0]) / (len(volts) - 1)
    if lsb <= 0:
        raise ValueError(f"full-scale step {volts[-1] - volts[0]:.4g} V is not positive")
    dnl = [(high - low) / lsb - 1 for low, high in zip(volts, volts[1:])]
    inl = [(value - volts[0]) / lsb - code for code, value in enumerate(volts)]
    return dict(
        lsb_mv=lsb * 1e3,
        dnl_lsb=max(dnl, key=abs),
        inl_lsb=max(inl, key=abs),
        monotonic=int(all(high > low for low, high in zip(volts, volts[1:]))),
        vout_code0_v=volts[0],
        vout_code15_v=volts[-1],
    )


def main(run):
    print("dacmeas: reading the transfer", flush=True)
    figures = linearity(read_transfer(pathlib.Path(run) / "dac_codes.txt"))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
