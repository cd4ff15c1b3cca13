"""Offset spread over the mismatch samples of one corner"""

import statistics


def postprocess(results, conditions):
    samples = results["offset_mv"]
    mean, sigma = statistics.mean(samples), statistics.stdev(samples)
    return {"offset_mean_mv": [mean], "offset_sigma_mv": [sigma], "offset_low_mv": [mean - 3 * sigma],
            "offset_high_mv": [mean + 3 * sigma]}
