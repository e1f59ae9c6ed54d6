import numpy as np
from scipy.stats import skew

SAMPLES = 100
POINTS = 49
RESAMPLES = 1000
TRIALS = 40
SHAPE = 4 / 0.9 ** 2  # gamma shape whose skewness is 0.9


def bootstrap_error(values, generator):
    picks = generator.integers(0, len(values), (RESAMPLES, len(values)))
    return np.std(skew(values[picks], axis=1, bias=False), ddof=1)


def main():
    generator = np.random.default_rng(7)
    weighted, equal = [], []
    for _ in range(TRIALS):
        estimates, errors = [], []
        for _ in range(POINTS):
            values = generator.gamma(SHAPE, size=SAMPLES)
            estimates.append(skew(values, bias=False))
            errors.append(bootstrap_error(values, generator))
        estimates, weights = np.array(estimates), 1 / np.array(errors) ** 2
        weighted.append(np.sum(weights * estimates) / np.sum(weights))
        equal.append(estimates.mean())
    print(f"true skewness 0.900 over {TRIALS} arcs of {POINTS} points, {SAMPLES} samples each")
    print(f"inverse-variance weighted mean {np.mean(weighted):.3f} (spread {np.std(weighted):.3f})")
    print(f"equal-weight mean {np.mean(equal):.3f} (spread {np.std(equal):.3f})")


if __name__ == "__main__":
    main()
