import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from ilmos.tables import lookup, sweep  # noqa: E402

DEVICE = "sg13_lv_pmos"
CORNERS = (("tt", 27), ("ss", 125), ("ff", -40))
V_DS = 0.5
V_SB = 0.0


def draw(tables, out, device=DEVICE, corners=CORNERS, v_ds=V_DS, v_sb=V_SB):
    figure, axes = plt.subplots(2, len(corners), figsize=(4.2 * len(corners), 7.4),
                                sharey="row", squeeze=False)
    colours = plt.get_cmap("viridis")
    for column, (corner, temperature) in enumerate(corners):
        table = tables.table(device, corner, temperature)
        rows = table[(abs(table.v_ds - v_ds) < 1e-9) & (abs(table.v_sb - v_sb) < 1e-9)]
        if rows.empty:
            raise sweep.TableError(f"V_DS {v_ds} V and V_SB {v_sb} V are not on the grid")
        lengths = sorted(rows.l_um.unique())
        for number, l_um in enumerate(lengths):
            curve = rows[(rows.l_um == l_um) & (rows.id >= lookup.ID_FLOOR)]
            colour = colours(number / max(len(lengths) - 1, 1))
            label = f"L = {l_um:g} um"
            axes[0, column].semilogx(curve.id * 1e6, curve.gm_id, color=colour, label=label)
            axes[1, column].semilogy(curve.gm_id, curve.ft / 1e9, color=colour, label=label)
        axes[0, column].set_title(f"{corner}, {temperature} C")
        axes[0, column].set_xlabel("I_D / W (uA/um)")
        axes[1, column].set_xlabel("g_m / I_D (1/V)")
        axes[1, column].set_xlim(0, 45)
        axes[1, column].set_ylim(0.01, 50)
        for row in (0, 1):
            axes[row, column].grid(True, which="major", alpha=0.3)
    axes[0, 0].set_ylabel("g_m / I_D (1/V)")
    axes[1, 0].set_ylabel("f_T (GHz), from the total C_gg")
    axes[1, -1].legend(fontsize=7, loc="upper right")
    figure.suptitle(f"{device}, |V_DS| = {v_ds:g} V, |V_SB| = {v_sb:g} V, "
                    f"{sweep.FINGER_W_UM:g} um fingers, ng = 1")
    figure.tight_layout()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=110, metadata={"Software": None})
    plt.close(figure)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilmos tables-plot",
                                     description="Plot gm/ID and f_T of the pMOS tables.")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--out", default="build/tables/sg13_lv_pmos_gm_id.png")
    args = parser.parse_args(argv)
    try:
        path = draw(lookup.Tables(args.tables), args.out)
    except (sweep.TableError, lookup.OutsideGrid) as exc:
        print(f"ilmos tables-plot: {exc}", file=sys.stderr)
        return 1
    print(f"ilmos tables-plot: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
