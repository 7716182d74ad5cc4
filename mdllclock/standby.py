from . import measure, meters, waves
from .bench import bits, figure, report
from .ngspice import deck, run
from .startup import settle_time

T_REF = 2.5e-9
FIRST_EDGE = 1e-9
PERIODS = 6
WAKE = FIRST_EDGE + PERIODS * T_REF
WINDOW = (WAKE - 4 * T_REF, WAKE)
STOP = WAKE + 40e-9
WAKE_BAND = 0.05
BAND = 13
TRIM = 32
SETTLE = "600n"


def standby_deck(corner):
    paths, meter_list = meters.metered_ip(corner.folder)
    params = ({f"band{bit}": level for bit, level in enumerate(bits(BAND, 5))}
              | {f"trim{bit}": level for bit, level in enumerate(bits(TRIM, 6))} | {"twake": f"{WAKE:.4e}"})
    control = ["set wr_singlescale", "set wr_vecnames", "set numdgt=16",
               meters.save_line(meter_list) + " i(vvcc) i(vvdd) v(xdut.vfast)",
               "run",
               "let ivcc = i(vvcc)",
               "let ivdd = i(vvdd)",
               "let vfast = v(xdut.vfast)",
               *meters.let_lines(meter_list),
               "wrdata standby.txt ivcc ivdd vfast " + " ".join(meter.column for meter in meter_list)]
    text = deck(f"* standby: the whole IP in standby at {corner.name}", corner,
                ["benches/supplies.cir", "benches/standby.cir"], params, control, hierarchy=paths,
                pseudo_transient=SETTLE, careful=True, transient=f"5p {STOP:.4e} 0 10p")
    return text, meter_list


def standby_power(corner):
    """Mean power of both supplies in standby in mW, with each block's share printed."""
    (corner.folder / "standby.txt").unlink(missing_ok=True)
    text, meter_list = standby_deck(corner)
    run("standby", text, corner.folder)
    data = waves.read(corner.folder / "standby.txt", None, until=STOP)
    volts = {"vcc": corner.vcc, "vdd": corner.vdd}

    total = measure.supply_power(data["time"], {"vcc": data["ivcc"], "vdd": data["ivdd"]}, volts, *WINDOW)
    rows = meters.block_table(data, meter_list, volts, *WINDOW)
    print(meters.format_table(rows), flush=True)
    outside = total - sum(row.power for row in rows)
    print(f"drawn outside the IP's blocks (bench sources): {outside * 1e3:.4f} mW", flush=True)
    for supply in volts:
        drawn = -meters.mean(data["time"], data[f"i{supply}"], *WINDOW)
        report(f"standby_{supply}_ma", drawn * 1e3)
    pump = next((row for row in rows if row.cell == "pump"), None)
    if pump is None:
        raise ValueError("no pump among the metered blocks")
    report("standby_pump_mw", pump.power * 1e3)

    # WAKE OF THE SHUNTED BLOCKS
    for cell in ("pdc", "driver"):
        meter = next(item for item in meter_list if item.cell == cell and item.supply == "vcc")
        # Each reference edge switches the detector's CLKIN side, so its draw is taken per period.
        time, current = meters.running_mean(data["time"], data[meter.column], T_REF, 5e-12)
        final = meters.mean(time, current, STOP - T_REF, STOP)
        print(f"{cell} draws {final * 1e3:.3f} mA after isolate falls", flush=True)
        figure(f"wake_{cell}_ns", lambda: 1e9 * settle_time(time, current, final, WAKE_BAND, WAKE))
    time = data["time"]
    final = meters.mean(time, data["vfast"], STOP - T_REF, STOP)
    print(f"vfast {final:.4f} V after isolate falls", flush=True)
    figure("wake_vfast_ns", lambda: 1e9 * settle_time(time, data["vfast"], final, 0.005, WAKE))
    return total * 1e3
