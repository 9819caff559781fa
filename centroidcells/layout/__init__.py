from . import copier, grgc, mirror, pair, sample_switch

GENERATORS = {
    "sample_switch": sample_switch.generate,
    **mirror.GENERATORS,
    "matched_pair": pair.generate,
    "grgc": grgc.generate,
    "copier": copier.generate,
}
