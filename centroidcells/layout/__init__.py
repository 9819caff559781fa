from . import sample_switch

GENERATORS = {
    "sample_switch": sample_switch.generate,
}
