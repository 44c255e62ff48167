# Mean minus three sigma of the gain over the collated Monte Carlo samples,
# with the sample standard deviation (n - 1), as signoff's 3sigma statistic.
import statistics


def postprocess(results, conditions):
    gains = results["sample_gain_db"]
    if len(gains) < 2:
        raise ValueError(f"{len(gains)} gain samples, too few for a sigma")
    return {"gain_db": [statistics.mean(gains) - 3 * statistics.stdev(gains)]}
