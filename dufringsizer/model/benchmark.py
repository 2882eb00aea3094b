import argparse
import os
import platform
import time

from dufringsizer.model.loop import Stimulus, load_loop, simulate
from dufringsizer.cli import DESIGN


def rate(loop, stimulus, repeats):
    simulate(loop, stimulus)  # compile, or load the cached kernel
    start = time.perf_counter()
    for _ in range(repeats):
        simulate(loop, stimulus)
    return stimulus.samples * repeats / (time.perf_counter() - start)


def main(argv=None):
    parser = argparse.ArgumentParser(description="samples per second of the behavioural loop")
    parser.add_argument("--samples", type=int, default=2**16)
    parser.add_argument("--repeats", type=int, default=50)
    arguments = parser.parse_args(argv)

    loop = load_loop(DESIGN)
    stimulus = Stimulus(samples=arguments.samples, mismatch=0.01, dwa=True)
    samples_per_second = rate(loop, stimulus, arguments.repeats)
    print(f"{arguments.samples} samples, {arguments.repeats} runs, one thread on {platform.machine()}"
          f" ({os.cpu_count()} cores seen)")
    print(f"{samples_per_second / 1e6:.2f} M samples/s, whole run with input, DWA and 1% DAC1 mismatch")


if __name__ == "__main__":
    main()
