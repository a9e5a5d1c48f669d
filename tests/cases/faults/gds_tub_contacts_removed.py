"""DELIBERATE TEST BUG: every contact (Cont) of the isolbox cell used by ISO1 and ISO2 removed, so the
Metal1 rings stay on vddh while the two n-tubs under them float. The kit deck extracts each tub as a
net of its own and passes; DRC passes (a ring without contacts breaks no rule); the LVS gate's tub
tie, which follows nBuLay, the NWell ring, its n+ taps and their contacts up to the vddh pin, must
fail on both. Applied by tests/test_gates.py to a copy of build/layout/ls_b.gds under build/faults/,
never to the product.
"""
CONT = (6, 0)


def apply(ly, top):
    cont = ly.layer(*CONT)
    cells = {inst.cell.cell_index() for inst in top.each_inst() if inst.cell.name.lower().startswith('isolbox')}
    # the cell that two instances share: ISO1 and ISO2 (ISO3 is another size, another cell)
    shared = [c for c in cells if sum(1 for i in top.each_inst() if i.cell.cell_index() == c) == 2]
    assert len(shared) == 1, 'expected one isolbox cell placed twice (ISO1, ISO2)'
    n = ly.cell(shared[0]).shapes(cont).size()
    ly.cell(shared[0]).shapes(cont).clear()
    return f'{n} contacts removed from cell {ly.cell(shared[0]).name}'
