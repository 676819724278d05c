import argparse
import math
import sys

from .analysis import enable_sweep, failed_figures, figures, mode_switch
from .params import FigureError, ParameterError, load_params


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daltwin.model",
                                     description="Figures of the sampled loop model from a parameter file.")
    parser.add_argument("params", help="TOML parameter file")
    parser.add_argument("--sweeps", action="store_true",
                        help="also run the enable-phase sweep in both modes and the fallback-to-dual switch")
    args = parser.parse_args(argv)

    try:
        params = load_params(args.params)
        result = figures(params)
        if args.sweeps:
            for mode in ("fallback", "dual"):
                sweep = enable_sweep(params, mode)
                result[f"false_locks_{mode}"] = sweep["false_locks"]
            switch = mode_switch(params)
            result["switch_excursion_ps"] = switch["excursion_ps"]
            result["switch_half_period"] = switch["half_period"]
            result["switch_not_locked"] = switch["not_locked"]
    except ParameterError as error:
        print(f"daltwin.model: {error}", file=sys.stderr)
        return 2

    if params.name:
        print(f"name = {params.name}")
    for key, value in result.items():
        if isinstance(value, FigureError):
            print(f"{key}: not computed ({_reason(value)})")
        else:
            print(f"{key} = {_format(value)}")

    # a figure missing only in the other mode leaves the file's own figures standing
    failed = failed_figures(result, params.mode)
    if failed:
        print(f"daltwin.model: {params.mode} mode has no {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


def _reason(error):
    return str(error).split(": ", 1)[-1]


def _format(value):
    if isinstance(value, float):
        return "inf" if math.isinf(value) else f"{value:.6g}"
    return str(value)


if __name__ == "__main__":
    sys.exit(main())
