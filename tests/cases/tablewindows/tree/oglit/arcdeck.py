"""Stand-in deck runner."""


def run_jobs(jobs, build, workers=None, stage=None):
    # Every point of 10 ns responds 2 ns after its second edge starts
    return [{"_deck": f"{build}/cache/stand_in.sp", "_window": 10e-9, "z1": 1.2e-9, "z2": 7.2e-9} for _ in jobs]
