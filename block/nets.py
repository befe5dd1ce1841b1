import sys

import odb

database = odb.dbDatabase.create()
odb.read_db(database, sys.argv[1])
block = database.getChip().getBlock()
nets = sorted(block.getNets(), key=lambda net: net.getName())
for net in nets:
    print(f"net {net.getName()} {net.getSigType()} {int(net.isDoNotTouch())}")
    for iterm in net.getITerms():
        instance = iterm.getInst()
        print(f"pin {instance.getName()} {instance.getMaster().getName()} {iterm.getMTerm().getName()}")
    for bterm in net.getBTerms():
        print(f"port {bterm.getName()}")
print(f"end {block.getName()} {len(nets)}")
