"""Count <item> elements in a KLayout report database (.lyrdb).

  python3 flow/klayout/rdbcount.py REPORT.lyrdb
Prints one line per violated rule ("  <n> <rule>: <description>") and then
"RDB_ITEMS <total>". Exit 0 when the report parses, 1 when it is missing or unreadable; the
limit (no item) is applied by flow/check_drc_klayout.sh alone.
"""
# NOGATE: fails only on bad usage or a missing/unreadable report
import collections
import sys
import xml.etree.ElementTree as ET


def cat_names(cats, prefix, out):
    # categories may nest; an item refers to 'outer.inner'
    for c in cats.findall("category"):
        name = prefix + (c.findtext("name") or "")
        out[name] = (c.findtext("description") or "").strip()
        sub = c.find("categories")
        if sub is not None:
            cat_names(sub, name + ".", out)


def main():
    if len(sys.argv) != 2:
        print("usage: rdbcount.py REPORT.lyrdb")
        return 2
    try:
        root = ET.parse(sys.argv[1]).getroot()
    except (OSError, ET.ParseError) as e:
        print("RDB: FAIL cannot read %s: %s" % (sys.argv[1], e))
        return 1
    if root.tag != "report-database":
        print("RDB: FAIL %s is not a report database" % sys.argv[1])
        return 1
    desc = {}
    cats = root.find("categories")
    if cats is not None:
        cat_names(cats, "", desc)
    count = collections.Counter()
    items = root.find("items")
    for it in (items.findall("item") if items is not None else []):
        count[(it.findtext("category") or "?").strip().strip("'")] += 1
    for rule, n in sorted(count.items()):
        print("  %d %s: %s" % (n, rule, desc.get(rule, "")))
    total = sum(count.values())
    print("RDB_ITEMS %d" % total)
    return 0


sys.exit(main())
