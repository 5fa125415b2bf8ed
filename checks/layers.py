# Drawing layers of SG13G2 as (layer, datatype)
DRAWN = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "MIM": (36, 0),
}

# Label layers of the metals, as Magic writes them
TEXT = {
    "Metal1": (8, 25),
    "Metal2": (10, 25),
    "Metal3": (30, 25),
    "Metal4": (50, 25),
    "Metal5": (67, 25),
    "TopMetal1": (126, 25),
    "TopMetal2": (134, 25),
}

# Metals from the bottom up, with the cuts between them
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
