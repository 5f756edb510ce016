"""Memory test patterns as dual-port cycle lists, and the reference model they are
checked against (pure Python: no simulator here).

A cycle is (write, read): write = (address, word) or None, read = address or None; a
write and a read in one cycle always go to different rows (the macro's contract). Reads
and writes of a march element are pipelined over the two ports: in cycle j the element
reads address a_j and performs the element's write on a_{j-1}, so every address is still
read before it is written, as the march order requires, at one operation pair per cycle.

Patterns (word = one row of `cols` bits):
  march C-      {⇕(w0); ⇑(r0,w1); ⇑(r1,w0); ⇓(r0,w1); ⇓(r1,w0); ⇕(r0)}
  checkerboard  row r = 0101.. / 1010.. alternating (a physical checkerboard), all
                written, then all read; inverse checkerboard likewise
  walking ones  pass p: word r = 1 << ((r + p) % cols); all written then all read.
                Short form one pass (a diagonal of ones), full form `cols` passes.
"""
from __future__ import annotations

Cycle = tuple  # ((addr, word) | None, addr | None)


def _elem_pipelined(order: list[int], read: bool, write_word: int | None) -> list[Cycle]:
    """One march element over `order`: read a_j (if read) with the write on a_{j-1}."""
    cyc: list[Cycle] = []
    prev = None
    for a in order:
        w = (prev, write_word) if (prev is not None and write_word is not None) else None
        cyc.append((w, a if read else None))
        prev = a
    if write_word is not None:
        cyc.append(((prev, write_word), None))
    return cyc


def _writes(words: dict[int, int]) -> list[Cycle]:
    return [((a, w), None) for a, w in words.items()]


def _reads(order) -> list[Cycle]:
    return [(None, a) for a in order]


def merge(cycles: list[Cycle]) -> list[Cycle]:
    """Fold a trailing write-only cycle into the next read-only cycle where the rows differ
    and the read does not depend on that write (saves one cycle per element boundary)."""
    out: list[Cycle] = []
    for c in cycles:
        if out:
            pw, pr = out[-1]
            w, r = c
            if pr is None and w is None and pw is not None and r is not None and r != pw[0]:
                out[-1] = (pw, r)
                continue
        out.append(c)
    return out


def march_cm(rows: int, cols: int) -> list[Cycle]:
    ones = (1 << cols) - 1
    up, down = list(range(rows)), list(range(rows - 1, -1, -1))
    c = _writes({a: 0 for a in up})
    c += _elem_pipelined(up, True, ones)
    c += _elem_pipelined(up, True, 0)
    c += _elem_pipelined(down, True, ones)
    c += _elem_pipelined(down, True, 0)
    c += _reads(up)
    return c


def checker(rows: int, cols: int, inverse: bool = False) -> list[Cycle]:
    a = int("01" * cols, 2) & ((1 << cols) - 1)
    b = a ^ ((1 << cols) - 1)
    words = {r: (a if (r % 2) ^ inverse else b) for r in range(rows)}
    return _writes(words) + _reads(range(rows))


def walking_ones(rows: int, cols: int, passes: int = 1) -> list[Cycle]:
    c: list[Cycle] = []
    for p in range(passes):
        c += _writes({r: 1 << ((r + p) % cols) for r in range(rows)}) + _reads(range(rows))
    return c


def checker_pair(rows: int, cols: int) -> list[Cycle]:
    """Checkerboard then inverse checkerboard, pipelined over the two ports: every row is
    written the checkerboard word, read back, written the inverse word (the write of row
    j-1 rides in the cycle that reads row j) and read back again. Every bit holds and
    returns both values; 3*rows cycles."""
    a = int("01" * cols, 2) & ((1 << cols) - 1)
    b = a ^ ((1 << cols) - 1)
    cb = {r: (b if r % 2 == 0 else a) for r in range(rows)}
    icb = {r: cb[r] ^ ((1 << cols) - 1) for r in range(rows)}
    c: list[Cycle] = [((r, cb[r]), None) for r in range(rows)]
    c += [(((r - 1), icb[r - 1]) if r else None, r) for r in range(rows)]
    c += [((rows - 1, icb[rows - 1]), 0)]
    c += [(None, r) for r in range(1, rows)]
    return c


def pipelined(words: dict[int, int]) -> list[Cycle]:
    """Write row j while reading row j-1 (written in the cycle before): every address
    written and read back in rows+1 cycles."""
    order = list(words)
    c: list[Cycle] = []
    for j, a in enumerate(order + [None]):
        w = (a, words[a]) if a is not None else None
        c.append((w, order[j - 1] if j else None))
    return c


def checker_words(rows: int, cols: int, inverse: bool = False) -> dict[int, int]:
    a = int("01" * cols, 2) & ((1 << cols) - 1)
    b = a ^ ((1 << cols) - 1)
    return {r: (a if (r % 2) ^ inverse else b) for r in range(rows)}


# CI forms: one pattern per PVT point, pipelined (rows + 1 cycles); together the three
# points put both values in every bit and a walking one in every row
CI_FORMS = ("ci_checker", "ci_checker_inv", "ci_walk1")


def suite(rows: int, cols: int, form: str = "full") -> dict[str, list[Cycle]]:
    """Named patterns. 'full': all four complete; 'short' (CI): the same four, walking ones
    in one pass (march C-, both checkerboards complete)."""
    if form == "ci":
        return {"checker_pair": checker_pair(rows, cols)}
    if form == "ci_checker":
        return {"checker": pipelined(checker_words(rows, cols))}
    if form == "ci_checker_inv":
        return {"checker_inv": pipelined(checker_words(rows, cols, True))}
    if form == "ci_walk1":
        return {"walk1": pipelined({r: 1 << (r % cols) for r in range(rows)})}
    return {"march_cm": march_cm(rows, cols), "checker": checker(rows, cols),
            "checker_inv": checker(rows, cols, True),
            "walk1": walking_ones(rows, cols, cols if form == "full" else 1)}


def sequence(rows: int, cols: int, form: str = "full", names: list[str] | None = None) -> tuple[list[Cycle], list[tuple[str, int]]]:
    """All patterns back to back (each starts after the previous one's last read), merged
    into dual-port cycles; returns (cycles, [(pattern, first cycle index)])."""
    s = suite(rows, cols, form)
    cyc: list[Cycle] = []
    marks = []
    for n in names or list(s):
        marks.append((n, len(cyc)))
        cyc += s[n]
    return merge(cyc), marks


def model(cycles: list[Cycle], rows: int, init: dict[int, int] | None = None) -> list[int | None]:
    """Expected DO word per cycle (None where the cycle has no read). The read of a cycle
    sees the memory before that cycle's write (it is another row anyway)."""
    mem = dict(init or {})
    out: list[int | None] = []
    for w, r in cycles:
        if w is not None and r is not None and w[0] == r:
            raise ValueError("a write and a read of the same row in one cycle")
        out.append(mem.get(r) if r is not None else None)
        if w is not None:
            mem[w[0]] = w[1]
    return out
