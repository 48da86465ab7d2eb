# Finger merge for the extracted OTA

# Magic writes one transistor for every finger of the kit's PCells, which makes the extracted OTA
# five times as many PSP instances as its schematic and every deck that holds it far slower.
# This joins the fingers that share their nets and length into one device with ng fingers, as the
# schematic draws them, and keeps every other line, so all of Magic's capacitance stays in.
#
#   python3 layout/merge_fingers.py build/extracted/ota.spice build/extracted/ota_merged.spice
#
# signoff extract signoff/ota.toml ota writes the first file from build/layout/ota.gds.

import re
import sys

MOS = re.compile(r'sg13_(lv|hv)_(nmos|pmos)$')
AREAS = ('as', 'ad', 'ps', 'pd')


def number(text):
    scale = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def merge(lines):
    """Return the lines with parallel fingers joined, and the counts of transistors before and after."""
    kept, groups, order = [], {}, []
    before = 0
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith('X') or len(words) < 6 or not MOS.match(words[5]):
            kept.append(line)
            continue
        before += 1
        name, drain, gate, source, body, model = words[:6]
        values = dict(word.split('=', 1) for word in words[6:])

        # drop dummies, whose every terminal is on one net
        if drain == gate == source == body:
            continue

        key = (model, gate, body, frozenset((drain, source)), values['l'], values.get('pre_layout'))
        if key not in groups:
            groups[key] = {'name': name, 'drain': drain, 'source': source, 'w': 0.0, 'ng': 0, **{area: 0.0 for area in AREAS}}
            order.append(key)
            kept.append(key)
        group = groups[key]
        swapped = drain != group['drain']
        group['w'] += number(values['w'])
        group['ng'] += int(values.get('ng', '1'))
        for area in AREAS:
            if area in values:
                other = {'as': 'ad', 'ad': 'as', 'ps': 'pd', 'pd': 'ps'}[area] if swapped else area
                group[other] += number(values[area])

    merged = []
    for item in kept:
        if isinstance(item, tuple):
            model, gate, body, _, length, pre_layout = item
            group = groups[item]
            text = (f"{group['name']} {group['drain']} {gate} {group['source']} {body} {model}"
                    f" w={group['w'] * 1e6:.6g}u l={length} ng={group['ng']}"
                    f" as={group['as'] * 1e12:.6g}p ad={group['ad'] * 1e12:.6g}p"
                    f" ps={group['ps'] * 1e6:.6g}u pd={group['pd'] * 1e6:.6g}u")
            merged.append(text + (f' pre_layout={pre_layout}' if pre_layout else ''))
        else:
            merged.append(item)
    return merged, before, len(order)


def main():
    if len(sys.argv) != 3:
        sys.exit('usage: merge_fingers.py EXTRACTED MERGED')
    source, target = sys.argv[1:]
    with open(source) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith('.subckt') for line in lines):
        sys.exit(f'{source} holds no subcircuit')
    merged, before, after = merge(lines)
    if not after:
        sys.exit(f'{source} holds no transistor')
    with open(target, 'w') as handle:
        handle.write('\n'.join(merged) + '\n')
    print(f'merge_fingers: {before} transistors in {source}, {after} in {target}')


if __name__ == '__main__':
    main()
