import numpy as np

SKEWNESS = 0.9
SLOPE = 0.2


def path_skewness(stages, coupled):
    """Unit-sigma stages whose output slew deviates as their delay does, so each reaches the path with weight 1 + slope but the last."""
    weights = np.ones(stages)
    weights[:-1] += SLOPE
    variance = np.sum(weights ** 2)
    third = SKEWNESS * (np.sum(weights ** 3) if coupled else stages)
    return third / variance ** 1.5


def main():
    for stages in (4, 16):
        right, plan = path_skewness(stages, True), path_skewness(stages, False)
        gap = (right - plan) * 4 / 3
        print(f"{stages} stages: skewness {right:.3f} with the coupling in the third cumulant, {plan:.3f} without; "
              f"skew-corrected quantile low by {gap:.3f} sigma")


if __name__ == "__main__":
    main()
