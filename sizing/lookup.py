import argparse
import sys
from pathlib import Path

from drupa4 import kit
from sizing import tables

DEFAULT_FOLDER = Path(__file__).resolve().parents[1] / "build" / "sizing"

DEVICE_OUTPUT = ("id_ua_per_um", "ft_ghz", "vgs_v", "vdsat_v", "vth_v", "gm_gds", "cgg_ff_per_um")
DELAY_OUTPUT = ("tphl_ps", "tplh_ps", "in_rise_ps", "in_fall_ps", "out_rise_ps", "out_fall_ps")


def check_corner(corner):
    if corner not in kit.CORNERS:
        raise LookupError(f"no corner {corner} (corners are {', '.join(kit.CORNERS)})")


def device_point(folder, device, corner, l_um, gm_id, vds_v=None):
    if device not in tables.DEVICES:
        raise LookupError(f"no device {device} (devices are {', '.join(tables.DEVICES)})")
    check_corner(corner)
    if vds_v is None:
        vds_v = kit.CORNERS[corner].vdd / 2
    table = tables.read_device_table(tables.device_path(folder, device, corner))
    return tables.at_gm_id(table, l_um, vds_v, gm_id)


def delay_point(folder, corner, wn_um, ratio, cell=None):
    check_corner(corner)
    table = tables.read_delay_table(tables.delay_path(folder, corner))
    return tables.delay_rows(table, wn_um, ratio, cell)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sizing.lookup",
        description="Read a point of the sizing tables.",
        epilog="examples: nfet_01v8_lvt tt --l 0.15 --gm-id 12 --vds 0.9 | delay tt --wn 1 --ratio 2")
    parser.add_argument("table", help=f"device ({', '.join(tables.DEVICES)}) or delay")
    parser.add_argument("corner", help=", ".join(kit.CORNERS))
    parser.add_argument("--l", type=float, help="channel length in um, one of the swept values")
    parser.add_argument("--gm-id", type=float, help="gm/ID in 1/V")
    parser.add_argument("--vds", type=float, help="|Vds| in V, VDD/2 of the corner or 0.3 (default VDD/2)")
    parser.add_argument("--wn", type=float, help="nfet width of the delay cell in um")
    parser.add_argument("--ratio", type=float, help="Wp/Wn of the delay cell")
    parser.add_argument("--cell", choices=tables.DELAY_CELLS, help="one delay cell (default all)")
    parser.add_argument("--tables", type=Path, default=DEFAULT_FOLDER, help="table folder (default build/sizing)")
    args = parser.parse_args(argv)

    try:
        if args.table == "delay":
            if args.wn is None or args.ratio is None:
                parser.error("delay needs --wn and --ratio")
            for row in delay_point(args.tables, args.corner, args.wn, args.ratio, args.cell):
                print(f"{row['cell']} {args.corner} Wn {row['wn_um']:g} um Wp {row['wp_um']:g} um")
                for name in DELAY_OUTPUT:
                    print(f"  {name} = {row[name]:.4g}")
        else:
            if args.l is None or args.gm_id is None:
                parser.error("a device needs --l and --gm-id")
            point = device_point(args.tables, args.table, args.corner, args.l, args.gm_id, args.vds)
            print(f"{args.table} {args.corner} L {point['l_um']:g} um |Vds| {point['vds_v']:g} V "
                  f"gm/ID {args.gm_id:g} /V")
            for name in DEVICE_OUTPUT:
                print(f"  {name} = {point[name]:.4g}")
    except (LookupError, tables.TableError) as error:
        print(f"sizing.lookup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
