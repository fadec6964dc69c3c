"""kavsize: sizing of tunable gm-C filters of trioded transconductors on IHP SG13G2 (3.3 V devices).

Built so far: the device tables (char, charcheck), the sizing model and its optimiser (predict,
size), the second opinion on the unit cells' gm (gmcheck) and the check of the drawn unit cells
against the sizing (drawn). The commands bench and check are not built yet (signoff/pending).
"""
__version__ = "0.1.0"
