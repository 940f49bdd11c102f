from usableshift.draw import Canvas, boundary, nwell_tie, rails, substrate_ties, thin_wells

NAME = "us_fill_dh"
WIDTH_SITES = 2


def build(template):
    canvas = Canvas(NAME, WIDTH_SITES * template.site.width, template)
    boundary(canvas)
    rails(canvas)
    substrate_ties(canvas)
    nwell_tie(canvas, 0, canvas.width)
    thin_wells(canvas)
    return canvas
