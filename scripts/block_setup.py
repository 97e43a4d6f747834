#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# block_setup.py : block flow settings taken from the rule file
# ---------------------------------------------------------------------------
import argparse
import sys

from rulecheck import RuleFileError, entry, load, lookup

ROUTING_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
TRACK_FIELDS = ("x_offset", "x_pitch", "y_offset", "y_pitch")


def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def settings(data):
    site = entry(data, "site.name")
    tap = entry(data, "taps.cell")
    if not isinstance(site, str) or not isinstance(tap, str):
        raise RuleFileError("site.name and taps.cell must be names")
    lines = [
        f"set site_name    {site}",
        f"set tap_cell     {tap}",
        f"set tap_distance {number(lookup(data, 'taps.tapcell_distance'))}",
        f"set site_width   {number(lookup(data, 'site.width'))}",
        f"set site_height  {number(lookup(data, 'site.height'))}",
        "",
        "proc make_block_tracks {} {",
    ]
    for layer in ROUTING_LAYERS:
        track = entry(data, f"site.tracks.{layer}")
        missing = [field for field in TRACK_FIELDS if field not in track]
        if missing:
            raise RuleFileError(f"site.tracks.{layer} has no {', '.join(missing)}")
        values = " ".join(f"-{field} {number(lookup(data, f'site.tracks.{layer}.{field}'))}"
                          for field in TRACK_FIELDS)
        lines.append(f"    make_tracks {layer} {values}")
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="block flow settings from the rule file")
    parser.add_argument("--rules", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = settings(load(args.rules))
    except RuleFileError as error:
        print(f"block_setup: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(f"# written by scripts/block_setup.py from {args.rules}\n")
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
