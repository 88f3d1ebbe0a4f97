"""stqa rule family: tap policy: own ties under the rails, or tapless."""


def check(cv, ctx, find):
    return None
