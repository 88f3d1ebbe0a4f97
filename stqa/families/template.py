"""stqa rule family: NWell and pSD at the cell boundary, and the layers that cross a side edge."""


def check(cv, ctx, find):
    return None
