"""The whole filter at typical: `make typ`."""

import sys
from concurrent.futures import ThreadPoolExecutor

from klavo import bench, corners, spice

BENCHES = ("ac", "thd", "noise", "idd")
ROWS = (
    ("ac", "f0_code0_khz", "cutoff at code 0", "kHz"),
    ("ac", "f0_code64_khz", "cutoff at code 64", "kHz"),
    ("ac", "f0_code127_khz", "cutoff at code 127", "kHz"),
    ("ac", "code_1mhz", "1 MHz setting", "code"),
    ("ac", "q_1mhz", "Q at the 1 MHz setting", ""),
    ("thd", "thd_db", "THD, 500 mVpp at 100 kHz", "dB"),
    ("noise", "in_uvrms", "input noise, 10 kHz to 1 MHz", "uVrms"),
    ("idd", "idd_ua", "supply current", "uA"),
)


def main():
    with ThreadPoolExecutor(max_workers=len(BENCHES)) as pool:
        jobs = {name: pool.submit(bench.run, name, "typ", params={"adc_sw": 1}) for name in BENCHES}
    results = {}
    failed = False
    for name, job in jobs.items():
        try:
            results[name] = job.result()
        except (bench.BenchError, spice.SpiceError, corners.CornerError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            failed = True
    if failed:
        return 1
    print("Klavo at typical (schematic, ADC switch closed; thd and idd with it clocked)")
    for name, figure, label, unit in ROWS:
        print(f"  {label:32s} {results[name][figure]:10.4g} {unit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
