# GDS files with one structure dropped at record level, as a broken build would leave them

# GDS records that matter for dropping one structure
BGNSTR = 0x05
STRNAME = 0x06
ENDSTR = 0x07


def records(data):
    position = 0
    while position < len(data):
        length = int.from_bytes(data[position:position + 2], "big")
        if length < 4:
            # zero padding after ENDLIB
            yield data[position:]
            return
        yield data[position:position + length]
        position += length


def drop_structure(data, name):
    """The stream without the structure called name, keeping every reference to it."""
    kept = []
    structure = None
    dropped = False
    for record in records(data):
        record_type = record[2] if len(record) > 2 else None
        if record_type == BGNSTR:
            structure = [record]
        elif structure is not None:
            structure.append(record)
            if record_type == ENDSTR:
                names = [part[4:].rstrip(b"\0").decode() for part in structure if part[2] == STRNAME]
                if names == [name]:
                    dropped = True
                else:
                    kept.extend(structure)
                structure = None
        else:
            kept.append(record)
    assert dropped, "no structure named " + name
    return b"".join(kept)
