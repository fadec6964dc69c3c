"""The device tables of kavsize char (build/char/), read and looked up.

    t = Tables("build/char")
    gm = t.lookup("triode", "sg13_hv_nmos", "tt", "gm_s", temp=27, l=20e-6, vgs=1.65, vds=0.05, w=6e-6)
    f = t.pelgrom("sg13_hv_nmos", "tt")        # A_VT, A_beta (kavsize.char.fit_pelgrom)
    c = t.drain_cap("sg13_hv_pmos", "tt", 27, 20e-6, 1.2, 1.65, 435e-6)   # F: intrinsic, junction, overlap, total

A lookup interpolates linearly in temperature, in 1/L (a triode gm goes as 1/L), in VGS and in
VDS between the grid points that the table holds; a point outside the grid, an unknown figure,
device or corner is an error, never an extrapolation. Currents and conductances scale with
w/W_UM when w is given (the table's device is W_UM wide; narrow-width effects are not in that
scaling). A table that is missing, cut short, garbled, or made with another kit (when kit= is
given) is an error naming the command that makes it.
"""
import math
import os

import numpy as np

from . import char

MAKE = "make char (kavsize char --dev sg13_hv_nmos,sg13_hv_pmos --corners tt,ss,ff)"
AXES = {"gmid": ("temp_c", "l_um", "vds_v", "vgs_v"), "triode": ("temp_c", "l_um", "vgs_v", "vds_v")}
FIGURES = {"gmid": char.GMID_COLUMNS[4:], "triode": char.TRIODE_COLUMNS[4:]}
SCALED = {"id_a", "gm_s", "gds_s", "cgg_f", "cdd_f"}
EPS = 1e-9


class TableError(ValueError):
    pass


def width_scale(figure, w):
    """The factor that takes a figure of the table's device (W_UM wide) to width w (m): w/W_UM for
    currents and conductances, 1 for the others and for w None."""
    if w is None or figure not in SCALED:
        return 1.0
    return (w * 1e6) / char.W_UM


def read_table(path):
    """(header {key: value}, columns tuple, 2-D array). Fails on a missing file, a header line
    that is not '# key: value', a garbled row, or a file without its closing '# rows: N' line
    or with another row count."""
    if not os.path.isfile(path):
        raise TableError(f"no table {path}; make it with: {MAKE}")
    header, rows, cols, closed = {}, [], None, None
    with open(path) as fh:
        for n, raw in enumerate(fh, 1):
            line = raw.rstrip("\n")
            if not line.strip():
                continue
            if line.startswith("#"):
                if closed is not None:
                    raise TableError(f"{path}:{n}: a line after '# rows:'")
                if ":" not in line:
                    if n == 1:
                        continue
                    raise TableError(f"{path}:{n}: unparsed header line: {line[:80]}")
                key, _, val = line[1:].partition(":")
                key, val = key.strip(), val.strip()
                if key == "columns":
                    cols = tuple(val.split())
                elif key == "rows":
                    try:
                        closed = int(val)
                    except ValueError:
                        raise TableError(f"{path}:{n}: unparsed row count: {line[:80]}")
                elif n > 1:
                    header[key] = val
                continue
            if closed is not None:
                raise TableError(f"{path}:{n}: a row after '# rows:'")
            if cols is None:
                raise TableError(f"{path}:{n}: a row before the '# columns:' line")
            f = line.split("\t")
            if len(f) != len(cols):
                raise TableError(f"{path}:{n}: {len(f)} fields, want {len(cols)}")
            try:
                vals = [float(x) for x in f]
            except ValueError:
                raise TableError(f"{path}:{n}: not a number: {line[:80]}")
            if not all(math.isfinite(v) for v in vals):
                raise TableError(f"{path}:{n}: a value is not finite")
            rows.append(vals)
    if closed is None:
        raise TableError(f"{path}: no closing '# rows:' line: the table is cut short; remake it with: {MAKE}")
    if closed != len(rows):
        raise TableError(f"{path}: {len(rows)} rows, its last line says {closed}")
    if cols is None or not rows:
        raise TableError(f"{path}: no columns or no rows")
    return header, cols, np.array(rows)


class Grid:
    """A table on a full regular grid: axes (each ascending), figures shaped like the grid."""

    def __init__(self, path, kind, cols, data):
        want = char.GMID_COLUMNS if kind == "gmid" else char.TRIODE_COLUMNS
        if tuple(cols) != tuple(want):
            missing = [c for c in want if c not in cols]
            hint = f" (no {', '.join(missing)}: made by an older kavsize char)" if missing else ""
            raise TableError(f"{path}: columns {' '.join(cols)}, want {' '.join(want)}{hint}; "
                             f"remake it with: {MAKE}")
        names = AXES[kind]
        self.axes = []
        for i in range(len(names)):
            self.axes.append(np.unique(np.round(data[:, i], 9)))
        shape = tuple(len(a) for a in self.axes)
        if int(np.prod(shape)) != len(data):
            raise TableError(f"{path}: {len(data)} rows do not fill the grid {' x '.join(map(str, shape))}")
        idx = [np.searchsorted(a, np.round(data[:, i], 9)) for i, a in enumerate(self.axes)]
        flat = np.ravel_multi_index(idx, shape)
        if len(np.unique(flat)) != len(data):
            raise TableError(f"{path}: a grid point is given twice")
        self.names = names
        self.fig = {}
        for j, name in enumerate(cols[len(names):], len(names)):
            arr = np.empty(len(data))
            arr[flat] = data[:, j]
            self.fig[name] = arr.reshape(shape)
        self.path = path

    def _weights(self, point, skip=None):
        """(lower index, upper index, weight of the upper) an axis at point, each a scalar or an
        array when the point's value on that axis is one; the axis `skip` (an index) gets None."""
        lo_hi = []
        for n, (name, ax, x) in enumerate(zip(self.names, self.axes, point)):
            if n == skip:
                lo_hi.append(None)
                continue
            x = np.asarray(x, dtype=float)
            out = ~((ax[0] - EPS <= x) & (x <= ax[-1] + EPS))
            if out.any():
                bad = float(x[out].flat[0]) if x.ndim else float(x)
                raise TableError(f"{name} = {bad:g} is outside the table's {ax[0]:g} .. {ax[-1]:g} ({self.path})")
            if len(ax) == 1:
                lo_hi.append((0, 0, 0.0))
                continue
            x = np.clip(x, ax[0], ax[-1])
            i = np.clip(np.searchsorted(ax, x, side="right") - 1, 0, len(ax) - 2)
            a, b = ax[i], ax[i + 1]
            if name == "l_um":
                t = (1.0 / x - 1.0 / a) / (1.0 / b - 1.0 / a)
            else:
                t = (x - a) / (b - a)
            lo_hi.append((i, i + 1, t))
        return lo_hi

    def at(self, figure, point):
        """Multilinear interpolation at point (one value an axis, each a scalar or an array; the
        arrays broadcast); the L axis in 1/L. A float when every value is a scalar."""
        if figure not in self.fig:
            raise TableError(f"{self.path}: no figure {figure!r}; it has {', '.join(self.fig)}")
        scalar = all(np.ndim(x) == 0 for x in point)
        lo_hi = self._weights(point)
        arr = self.fig[figure]
        total = 0.0
        for corner in range(2 ** len(lo_hi)):
            w, idx = 1.0, []
            for k, (i0, i1, t) in enumerate(lo_hi):
                if corner >> k & 1:
                    w = w * t
                    idx.append(i1)
                else:
                    w = w * (1.0 - t)
                    idx.append(i0)
            if np.any(w):
                total = total + w * arr[tuple(idx)]
        return float(total) if scalar else np.asarray(total, dtype=float)

    def slice(self, figure, point, axis):
        """The figure along one whole axis (its grid points), the other axes interpolated at
        point (the value given for `axis` is ignored): (axis values, figure values). Linear
        interpolation of the result along the axis gives what at() gives (multilinear
        interpolation is separable)."""
        ax, val = self.slices(figure, point, axis)
        return ax, val[0]

    def slices(self, figure, point, axis):
        """slice() for many points at once: the other axes' values scalars or arrays of one
        shape (P,). Returns (axis values (n,), figure values (P, n)); P is 1 when every value is
        a scalar."""
        if figure not in self.fig:
            raise TableError(f"{self.path}: no figure {figure!r}; it has {', '.join(self.fig)}")
        a = self.names.index(axis)
        lo_hi = self._weights(point, skip=a)
        others = [k for k in range(len(lo_hi)) if k != a]
        size = max([np.size(lo_hi[k][2]) for k in others] + [1])
        arr = self.fig[figure]
        n = len(self.axes[a])
        total = np.zeros((size, n))
        for corner in range(2 ** len(others)):
            w, idx = 1.0, [None] * len(lo_hi)
            for b, k in enumerate(others):
                i0, i1, t = lo_hi[k]
                if corner >> b & 1:
                    w = w * t
                    i = i1
                else:
                    w = w * (1.0 - t)
                    i = i0
                idx[k] = np.broadcast_to(np.asarray(i), (size,))[:, None]
            idx[a] = np.arange(n)[None, :]
            w = np.broadcast_to(np.asarray(w, dtype=float), (size,))
            if np.any(w):
                total = total + w[:, None] * arr[tuple(idx)]
        return np.asarray(self.axes[a], dtype=float), total


def drain_cap_from(lookup, device, process, temp, l, vgs, vds, w, ng=1, vdb=None):
    """Tables.drain_cap on any lookup of Tables.lookup's signature (the stand-in tables of the
    tests use it too)."""
    scalar = all(np.ndim(x) == 0 for x in (temp, l, vgs, vds, w, ng, vdb))
    vdb = np.abs(vds) if vdb is None else vdb
    try:
        area, sti, gate = char.drain_edges(w, ng)
    except char.CharError as e:
        raise TableError(str(e))

    # look up at the channel's bias
    def figure(name, v, width=None):
        return lookup("gmid", device, process, name, temp, l, vgs, v, w=width)

    intrinsic = figure("cdd_f", vds, w)
    overlap = figure("cgdol_f_m", vds) * w + figure("cgdfr_f_m", vds) * w / ng

    # look up junction at reverse bias
    junction = (figure("cjbot_f_m2", vdb) * area + figure("cjsti_f_m", vdb) * sti
                + figure("cjgat_f_m", vdb) * gate)

    out = {"intrinsic": intrinsic, "junction": junction, "overlap": overlap,
           "total": intrinsic + junction + overlap}
    if scalar:
        return {k: float(v) for k, v in out.items()}
    return {k: np.asarray(v, dtype=float) for k, v in out.items()}


class Tables:
    """The tables of one folder, read on first use. kit: the kit version the tables must have
    been made with (kavsize.char.kit_version()); None takes any."""

    def __init__(self, folder="build/char", kit=None):
        self.folder = folder
        self.kit = kit
        self._cache = {}

    def _read(self, kind, device, corner):
        if device not in char.DEVICES:
            raise TableError(f"unknown device {device!r}; allowed: {', '.join(char.DEVICES)}")
        if corner not in char.CORNERS:
            raise TableError(f"unknown corner {corner!r}; allowed: {', '.join(char.CORNERS)}")
        key = (kind, device, corner)
        if key not in self._cache:
            path = os.path.join(self.folder, char.table_name(kind, device, corner))
            header, cols, data = read_table(path)
            for k, v in (("kind", kind), ("device", device), ("corner", corner)):
                if header.get(k) != v:
                    raise TableError(f"{path}: header says {k} {header.get(k)!r}, want {v!r}")
            if self.kit is not None and header.get("kit") != self.kit:
                raise TableError(f"{path} was made with another kit ({header.get('kit')}); "
                                 f"remake it with: {MAKE}")
            self._cache[key] = (header, cols, data)
        return self._cache[key]

    def rows(self, kind, device, corner):
        """The table's rows as read (2-D array, its columns in kavsize.char's order)."""
        return self._read(kind, device, corner)[2]

    def grid(self, kind, device, corner):
        if kind not in AXES:
            raise TableError(f"unknown table kind {kind!r}; allowed: {', '.join(AXES)}")
        key = ("grid", kind, device, corner)
        if key not in self._cache:
            header, cols, data = self._read(kind, device, corner)
            self._cache[key] = Grid(os.path.join(self.folder, char.table_name(kind, device, corner)),
                                    kind, cols, data)
        return self._cache[key]

    def lookup(self, kind, device, corner, figure, temp, l, vgs, vds, w=None):
        """One figure of the table `kind` ('gmid' or 'triode') at (temp in C, l in m, |vgs|,
        |vds| in V); with w (m), currents and conductances are scaled to that width. Any of them
        may be an array (the arrays broadcast); the result is then an array."""
        g = self.grid(kind, device, corner)
        point = {"temp_c": temp, "l_um": l * 1e6, "vgs_v": vgs, "vds_v": vds}
        return g.at(figure, [point[n] for n in g.names]) * width_scale(figure, w)

    def slice(self, kind, device, corner, figure, temp, l, vgs, vds, axis, w=None):
        """One figure of the table `kind` along the whole axis `axis` ('vds_v' or 'vgs_v'), the
        other axes at (temp, l, vgs, vds) as in lookup (the value given for `axis` is ignored):
        (axis values, figure values), scaled to w as in lookup."""
        g = self.grid(kind, device, corner)
        point = {"temp_c": temp, "l_um": l * 1e6, "vgs_v": vgs, "vds_v": vds}
        ax, val = g.slice(figure, [point[n] for n in g.names], axis)
        return ax, val * width_scale(figure, w)

    def slices(self, kind, device, corner, figure, temp, l, vgs, vds, axis):
        """slice() for many points at once, of the table's own device (W_UM wide, width_scale
        takes it to another width): temp, l, vgs and vds scalars or arrays of one shape (P,).
        Returns (axis values (n,), figure values (P, n)); P is 1 when every value is a scalar."""
        g = self.grid(kind, device, corner)
        point = {"temp_c": temp, "l_um": l * 1e6, "vgs_v": vgs, "vds_v": vds}
        return g.slices(figure, [point[n] for n in g.names], axis)

    def drain_cap(self, device, process, temp, l, vgs, vds, w, ng=1, vdb=None):
        """The drain capacitance (F) of a schematic device (pre_layout=1, as the char device) of
        total width w (m) in ng fingers at (temp in C, l in m, |vgs|, |vds| in V), from the gm/ID
        table: {'intrinsic' (PSP cdd), 'junction' (drain to bulk), 'overlap' (gate to drain,
        with the kit's outer fringe), 'total'}. AD and PD follow the kit's own formulas
        (kavsize.char.drain_edges). The junction is read at the reverse bias vdb (V, |vds| when
        None), the others at (vgs, vds). Arrays of one length give arrays, plain numbers
        floats; a point outside the grid fails."""
        return drain_cap_from(self.lookup, device, process, temp, l, vgs, vds, w, ng, vdb)

    def pelgrom(self, device, corner):
        """The Pelgrom fit (kavsize.char.fit_pelgrom) of the pairs of that device and corner,
        fitted once a Tables object."""
        key = ("fit", device, corner)
        if key not in self._cache:
            header, cols, data = self._read("pelgrom", device, corner)
            if tuple(cols) != tuple(char.PELGROM_COLUMNS):
                raise TableError(f"pelgrom table of {device} {corner}: columns {' '.join(cols)}")
            try:
                self._cache[key] = char.fit_pelgrom(data)
            except char.CharError as e:
                raise TableError(str(e))
        return dict(self._cache[key])

    def sigma_beta(self, device, corner, w, l):
        """sigma of one device's dbeta/beta (a fraction) for a gate of w x l (m): the area term
        A_beta/sqrt(W L) and the dW, dL edge terms C_W/W and C_L/L of the fit, in power (the kit's
        mismatch has all three; the review table, F4)."""
        f = self.pelgrom(device, corner)
        wu, lu = w * 1e6, l * 1e6
        pct = np.sqrt(f["abeta_pct_um"] ** 2 / (wu * lu) + (f["cw_pct_um"] / wu) ** 2 + (f["cl_pct_um"] / lu) ** 2)
        return pct * 1e-2

    def sigma_vt(self, device, corner, w, l):
        """sigma of one device's VT (V) for a gate of w x l (m): A_VT/sqrt(W L)."""
        return self.pelgrom(device, corner)["avt_mv_um"] * 1e-3 / np.sqrt(w * l * 1e12)
