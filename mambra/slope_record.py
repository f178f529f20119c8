# ------------------------------------------------------------------------------
# slope_record.py  full sweeps at the chosen slope code, summed up
# ------------------------------------------------------------------------------
"""Record of the full re-sweeps: python3 -m mambra.slope_record RUN_FOLDER [CORNER ...].

RUN_FOLDER is the --out folder of the trim bench run with MAMBRA_SLOPE_SWEEPS=all.
"""
import sys
from pathlib import Path

from .trim_yield import YieldError, figures

CORNERS = ("tt", "ss_cold", "ff_hot")
COLUMNS = ("trim_code", "tc_ppm", "slope_code", "tc_both_ppm", "tc_swept_ppm", "check_code", "construction_err_mv")


def sample_rows(run, corner):
    folders = sorted((Path(run) / "spec" / "trim").glob(f"{corner}_temp_*_sample_*"),
                     key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    rows = []
    for folder in folders:
        values = figures(folder / "command.log")
        missing = [name for name in COLUMNS if name not in values]
        if missing:
            raise YieldError(f"{folder}: no {', '.join(missing)} printed")
        rows.append((folder.name.rsplit("_", 1)[1], values))
    return rows


def corner_table(run, corner):
    rows = sample_rows(run, corner)
    if not rows:
        raise YieldError(f"{run}: no mismatch samples of the trim bench at {corner}")
    lines = [
        f"{corner}, {len(rows)} samples",
        "sample  trim  tc first  slope  tc both   tc swept  checked  construction",
        "        code  (ppm/C)   code   (ppm/C)   (ppm/C)   code     error (mV)",
    ]
    for sample, values in rows:
        lines.append(f"{sample:>6}  {values['trim_code']:4.0f}  {values['tc_ppm']:8.2f}  {values['slope_code']:5.0f}  "
                     f"{values['tc_both_ppm']:8.2f}  {values['tc_swept_ppm']:8.2f}  {values['check_code']:7.0f}  "
                     f"{values['construction_err_mv']:12.4f}")
    worst = max(rows, key=lambda row: row[1]["tc_ppm"])
    lines += [
        f"worst TC after the 27 C trim  {worst[1]['tc_ppm']:.2f} ppm/C (sample {worst[0]})",
        f"worst TC after both trims     {max(row[1]['tc_both_ppm'] for row in rows):.2f} ppm/C constructed, "
        f"{max(row[1]['tc_swept_ppm'] for row in rows):.2f} ppm/C swept",
        f"largest construction error    {max(row[1]['construction_err_mv'] for row in rows):.4f} mV",
        "",
    ]
    return lines


def main(argv):
    if not argv:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    run, corners = argv[0], argv[1:] or CORNERS
    try:
        lines = []
        for corner in corners:
            lines += corner_table(run, corner)
    except YieldError as error:
        print(f"slope record failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
