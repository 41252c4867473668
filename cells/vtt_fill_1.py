SITES = 1


def draw(cell):
    pass
