import argparse
import math
import sys

from .analysis import enable_sweep, figures, mode_switch
from .params import ParameterError, load_params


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
        print(f"{key} = {_format(value)}")
    return 0


def _format(value):
    if isinstance(value, float):
        return "inf" if math.isinf(value) else f"{value:.6g}"
    return str(value)


if __name__ == "__main__":
    sys.exit(main())
