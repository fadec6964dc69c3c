"""kavsize: sizing of tunable gm-C filters of trioded transconductors on IHP SG13G2 (3.3 V devices).

Built so far: the sizing file reader (kavsize.params) and the second-opinion check of the gm_unit
cell's transconductance (kavsize.gmcheck). The commands char, size, bench and check are not built
yet (signoff/pending).
"""
__version__ = "0.1.0"
