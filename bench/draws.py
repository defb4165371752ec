"""How far each block's own mismatch draw moves the figures of the model and trimsearch benches.

The run simulates every block of the model path with the sample's draw and once more on its nominal
devices, then rebuilds the model with one block at a time on its nominal devices and prints how far
each figure moved. It also prints the figures of the model and trimsearch benches as they now run,
against the model with every block simulated, so the effect of the dropped decks is shown."""

import importlib.util
import sys
from pathlib import Path

import numpy as np

sys.path.append(str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import block_weights  # noqa: E402
import droop  # noqa: E402
import front_offset  # noqa: E402
import harness  # noqa: E402
import model_path  # noqa: E402
from model.converter import Converter  # noqa: E402
from model.weights import parse_weights  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)
_spec = importlib.util.spec_from_file_location("trimsearch_bench", Path(__file__).resolve().parent / "trimsearch.py")
trimsearch_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trimsearch_bench)

LEVELS = front_offset.LEVELS
TESTER = model_path.TESTER_INN
BLOCKS = ("weights", "front", "threshold", "droop")


# BLOCK SIMULATIONS

def simulate(env, noise_v):
    """Each block's figures with the sample's draw ('drawn') and on nominal devices ('nominal').
    The comparator's common modes and the droop's trim code (the first search's) come from the
    drawn model, so that only the block's own devices differ."""
    found = {}
    for kind, flag in (("drawn", False), ("nominal", True)):
        block_env = env | {"nominal": flag}
        found[kind] = {"weights": parse_weights(block_weights.measure(block_env)),
                       "front": front_offset.measure(block_env, LEVELS)}
    converter = Converter(found["drawn"]["weights"])
    for kind, flag in (("drawn", False), ("nominal", True)):
        found[kind]["threshold"] = model_path.thresholds_v(env | {"nominal": flag}, converter, LEVELS)

    drawn = found["drawn"]
    path = model_path.assemble(converter, drawn["threshold"], drawn["front"], noise_v, float(env["temp"]))
    trim = path.search(np.random.default_rng(model_path.seed(env)))
    for kind, flag in (("drawn", False), ("nominal", True)):
        found[kind]["droop"] = droop.measure(env | {"nominal": flag}, trim)
    return found


# MODEL OF ONE SET OF BLOCKS

def model_figures(env, blocks, noise_v, thresholds_at=LEVELS, front=True):
    """The model bench's figures, with the offset at the worst of the given INN levels."""
    converter = Converter(blocks["weights"])
    thresholds = {inn: blocks["threshold"][inn] for inn in thresholds_at}
    path = model_path.assemble(converter, thresholds, blocks["front"] if front else {}, noise_v, float(env["temp"]))
    rng = np.random.default_rng(model_path.seed(env))
    path.search(rng)
    path.droop_by_inn = blocks["droop"]
    path.droop_inn, path.droop_v = droop.worst(path.droop_by_inn)
    path.search(rng)
    figures = model_bench.linearity_figures(path, rng)
    offsets = [model_bench.midscale_offset_lsb(converter, path.trim, float(path.offset_v(inn)), inn, path.droop_v)
               for inn in thresholds_at or (TESTER,)]
    code = trimsearch_bench.code_figures(path.trim, converter.weights)
    return figures | {"offset_lsb": max(offsets, key=abs), "trim_code": path.trim,
                      "code_error_steps": code["code_error_steps"], "weight_error_lsb": code["weight_error_lsb"]}


def tester_figures(env, blocks, noise_v):
    """The trimsearch bench as it now runs: no offset, and the droop at the tester's INN."""
    converter = Converter(blocks["weights"])
    path = model_path.assemble(converter, {}, {}, noise_v, float(env["temp"]))
    rng = np.random.default_rng(model_path.seed(env))
    path.search(rng)
    path.droop_by_inn = {TESTER: blocks["droop"][TESTER]}
    path.droop_inn, path.droop_v = droop.worst(path.droop_by_inn)
    path.search(rng)
    return trimsearch_bench.code_figures(path.trim, converter.weights)


# MAIN

def main():
    env = harness.environment()
    noise_v = model_path.comparator_noise_v(env)
    found = simulate(env, noise_v)
    drawn = found["drawn"]

    reference = model_figures(env, drawn, noise_v)
    printed = {f"all_{name}": value for name, value in reference.items()}
    for block in BLOCKS:
        moved = model_figures(env, drawn | {block: found["nominal"][block]}, noise_v)
        printed |= {f"{block}_{name}_moved": moved[name] - reference[name] for name in reference}

    # THE BENCHES AS THEY NOW RUN
    model_now = model_figures(env, drawn, noise_v, thresholds_at=(), front=False)
    printed |= {f"model_now_{name}_moved": model_now[name] - reference[name]
                for name in ("sndr_db", "dnl_worst_lsb", "inl_worst_lsb", "trim_code")}
    tester_now = tester_figures(env, drawn, noise_v)
    tester_full = model_figures(env, drawn, noise_v, thresholds_at=(TESTER,))
    printed |= {f"trimsearch_now_{name}_moved": tester_now[name] - tester_full[name]
                for name in ("trim_code", "code_error_steps", "weight_error_lsb")}
    printed |= {"trimsearch_now_code_error_steps": tester_now["code_error_steps"]}
    harness.report(printed)


if __name__ == "__main__":
    main()
