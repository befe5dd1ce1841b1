import sys
from collections import Counter

import odb

database = odb.dbDatabase.create()
odb.read_db(database, sys.argv[1])
block = database.getChip().getBlock()
counts = Counter(instance.getMaster().getName() for instance in block.getInsts())
for name, count in sorted(counts.items()):
    print(f"master {name} {count}")
print(f"end {block.getName()} {sum(counts.values())}")
