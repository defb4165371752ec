"""Runs the tester's trim search on the model built from this corner's block simulations, with noise,
the comparator threshold of the sample and the droop."""

import sys
from pathlib import Path

sys.path.append(str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import harness  # noqa: E402
import model_path  # noqa: E402
from model.trim import best_trim_code, weight_errors_lsb  # noqa: E402


def code_figures(code, weights):
    """Steps from the code of least weight error, and the weight error of both codes."""
    errors = weight_errors_lsb(weights, "p")
    best = best_trim_code(weights, "p")
    return {"code_error_steps": abs(code - best), "weight_error_lsb": float(errors[code]),
            "best_weight_error_lsb": float(errors[best]), "trim_code": code, "best_trim_code": best}


def main():
    env = harness.environment()
    path = model_path.tester_path(env)
    harness.report(path.figures() | code_figures(path.trim, path.converter.weights))


if __name__ == "__main__":
    main()
