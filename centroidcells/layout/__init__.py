from . import mirror, sample_switch

GENERATORS = {
    "sample_switch": sample_switch.generate,
    **mirror.GENERATORS,
}
