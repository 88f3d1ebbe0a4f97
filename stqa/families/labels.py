"""stqa rule family: labels and pin shapes, from the layout side."""


def check(cv, ctx, find):
    return None
