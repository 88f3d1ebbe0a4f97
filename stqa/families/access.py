"""stqa rule family: pins on routing tracks: Via1 access points at Metal1 / Metal2 track crossings of the kit's technology LEF."""


def check(cv, ctx, find):
    return None
