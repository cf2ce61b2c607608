import datetime
import math
import os

from figures import print_figures

# The SkyWater SKY130 PDK documentation (Device Details, "1.8V NMOS FET", section "Operating
# Voltages where SPICE models are valid") gives VDS and VGS from 0 to 1.95 V. The kit gives no
# other rating for the device, so that range is used as its rating.
RATED_V = 1.95

POWERS = [0, 2, 4, 6, 8, 10, 12, 14] + [15 + 0.5 * k for k in range(19)]
DEVICES = ["ts", "rs1", "rs2", "th1", "th2", "rh"]
QUANTITIES = ["vds", "vgs", "vgd", "vjf"]
STEP_KEYS = ["pin", "pout", "gain", "held", "settled", "extensions", "held_us"]


def parse_step(line):
    tokens = line.split()[1:]
    if len(tokens) % 2:
        raise ValueError("odd number of fields")
    step = {}
    for key, text in zip(tokens[0::2], tokens[1::2]):
        value = float(text)
        if not math.isfinite(value):
            raise ValueError(f"{key} is not finite")
        step[key] = value
    needed = STEP_KEYS + [f"{q}_{d}" for q in QUANTITIES for d in DEVICES]
    missing = [key for key in needed if key not in step]
    if missing:
        raise ValueError("missing " + ", ".join(missing))
    return step


def read_log(path):
    steps = []
    stopped = None
    ended = False
    with open(path) as log:
        for number, line in enumerate(log, 1):
            if line.startswith("curve pin"):
                try:
                    steps.append(parse_step(line))
                except ValueError as err:
                    raise SystemExit(f"{path}:{number}: step line not parsed ({err})")
            elif line.startswith("curve stopped"):
                stopped = line.strip()
            elif line.startswith("curve end"):
                ended = True
    if not ended:
        raise SystemExit(f"{path}: no end line; the deck did not finish")
    pins = [step["pin"] for step in steps]
    if stopped is None and pins != POWERS:
        raise SystemExit(f"{path}: steps {pins} are not the power list {POWERS}")
    if stopped is not None and pins != POWERS[:len(pins)]:
        raise SystemExit(f"{path}: steps {pins} are not the start of the power list")
    if not steps or steps[0]["pin"] != 0:
        raise SystemExit(f"{path}: no 0 dBm step to take the small-signal gain from")
    return steps, stopped


def worst(step, quantity):
    """Largest value of a quantity over the six devices, and the device that sets it."""
    device = max(DEVICES, key=lambda d: step[f"{quantity}_{d}"])
    return step[f"{quantity}_{device}"], device


def crossing(x0, y0, x1, y1, level):
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    log_path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    steps, stopped = read_log(log_path)
    gain_ss = steps[0]["gain"]

    # RECORD
    rows = []
    for step in steps:
        row = {"pin_dbm": step["pin"], "pout_dbm": step["pout"], "gain_db": step["gain"],
               "drop_db": gain_ss - step["gain"],
               "settled": "" if step["held"] == 0 else int(step["settled"])}
        for quantity in QUANTITIES:
            row[f"{quantity}_max_v"], row[f"{quantity}_device"] = worst(step, quantity)
        stress = max(row["vds_max_v"], row["vgs_max_v"], row["vgd_max_v"])
        row["within_rating"] = int(stress <= RATED_V)
        row["stress"] = stress
        rows.append(row)
    columns = ["pin_dbm", "pout_dbm", "gain_db", "drop_db", "settled",
               "vds_max_v", "vgs_max_v", "vgd_max_v", "vjf_max_v",
               "vds_device", "vgs_device", "vgd_device", "vjf_device", "within_rating"]
    os.makedirs("records", exist_ok=True)
    out_path = os.path.join("records", f"compression_{corner}.csv")
    with open(out_path, "w") as out:
        out.write(f"# {corner}, written by benches/compress_curve.py after signoff sim signoff/serwell.toml "
                  f"compress_curve --samples 0 (make records-transistors), {datetime.date.today()}"
                  + (f"; the sweep stopped early: {stopped}" if stopped else "") + "\n")
        out.write(",".join(columns) + "\n")
        for row in rows:
            out.write(",".join(f"{row[c]:.4f}" if isinstance(row[c], float) else str(row[c])
                               for c in columns) + "\n")
    print(f"{out_path}: {len(rows)} steps, 0 to {rows[-1]['pin_dbm']:g} dBm")

    # P1dB FROM THE CURVE
    fig = {}
    for below, above in zip(rows, rows[1:]):
        if below["drop_db"] < 1 <= above["drop_db"]:
            fig["p1db_curve_dbm"] = crossing(below["pin_dbm"], below["drop_db"],
                                             above["pin_dbm"], above["drop_db"], 1)
            break
    else:
        raise SystemExit(f"no 1 dB drop up to {rows[-1]['pin_dbm']:g} dBm")

    # RATING
    # Interpolated in 20 log10 of the worst voltage, which is close to linear in dBm over a step.
    first_over = next((k for k, row in enumerate(rows) if not row["within_rating"]), None)
    if first_over == 0:
        raise SystemExit(f"a device is above {RATED_V} V at the first step")
    if first_over is None:
        fig["rating_dbm"] = rows[-1]["pin_dbm"]
        print(f"no device reached {RATED_V} V up to {rows[-1]['pin_dbm']:g} dBm: "
              "rating_dbm is the top of the sweep, a lower bound")
    else:
        below, above = rows[first_over - 1], rows[first_over]
        fig["rating_dbm"] = crossing(below["pin_dbm"], 20 * math.log10(below["stress"]),
                                     above["pin_dbm"], 20 * math.log10(above["stress"]),
                                     20 * math.log10(RATED_V))
        quantity = max(["vds", "vgs", "vgd"], key=lambda q: above[f"{q}_max_v"])
        print(f"first step above {RATED_V} V: {above['pin_dbm']:g} dBm, "
              f"|{quantity}| of {above[quantity + '_device']}, {above[quantity + '_max_v']:.3f} V")
    fig["curve_top_dbm"] = rows[-1]["pin_dbm"]
    print_figures(fig)

    # A partial curve is kept and marked, and it fails the run.
    if stopped:
        raise SystemExit(f"the sweep stopped early: {stopped}")


if __name__ == "__main__":
    main()
