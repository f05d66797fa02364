# The kit's model cards for a process corner, written out the way the sign-off reads them

import os
import re
from pathlib import Path


def header(process="tt"):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

    def section(path, name):
        body = re.search(r"^\.lib %s[ \t]*$(.*?)^\.endl" % name, path.read_text(), re.S | re.M)[1]
        for line in body.split("\n"):
            words = [word.strip("\"'") for word in line.split()]
            if line.startswith(".lib "):
                yield from section(path.parent / words[1], words[2])
            elif line.startswith(".include "):
                yield ".include %s" % (path.parent / words[1])
            elif line.startswith("."):
                yield line

    return "\n".join(section(library, process))
