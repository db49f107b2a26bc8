import klayout.db as db

from kit import LANE_GAP, TERMINAL_HEIGHT, label, rect, stack, vias

# channel sizes
TRACK_GAP = 400
QUIET_GAP = 1500
QUIET_RUN = 10000
TRACK_END_GAP = 1000
CHANNEL_MARGIN = 800

# placement gaps
BLOCK_GAP = 1000
ROW_GAP = 2500
RISER_GAP = 2000


class Channel:
    def __init__(self, upper, lower):
        self.upper = upper
        self.lower = lower
        self.upper_edge = None
        self.lower_edge = None
        self.tracks = {}
        self.slots = []


class Track:
    def __init__(self, net, x1, x2):
        self.net = net
        self.x1 = x1
        self.x2 = x2
        self.y1 = None
        self.y2 = None


# floorplan

def all_blocks(channels):
    return [b for channel in channels for row in (channel.upper, channel.lower) for b in row]


def row_height(row):
    return max((b.height() for b in row), default=0)


def floorplan_rows(floorplan, blocks):
    """Replace the floorplan's names by blocks; every device must have exactly one place. The
    floorplan lists the channels top down, each as the row above it and the row below it, with
    the blocks of a row from left to right."""
    placed = []
    channels = []
    for upper, lower in floorplan:
        rows = []
        for row in (upper, lower):
            for name in row:
                if name not in blocks:
                    raise ValueError(f"floorplan names {name}, which the netlist lacks")
            placed += row
            rows.append([blocks[name] for name in row])
        channels.append(Channel(*rows))
    missing = set(blocks) - set(placed)
    if missing:
        raise ValueError(f"no place in the floorplan for {', '.join(sorted(missing))}")
    if len(placed) != len(set(placed)):
        raise ValueError("a device has two places in the floorplan")
    return channels


def terminal_x(block, net):
    return min(block.world_x(t.x1, t.x2)[0] for t in block.terminals if t.net == net)


def place_columns(channels, blocks, lined_up):
    """Place each row's blocks from left to right, then line up the terminals of each entry of
    lined_up, a first block, a second block and a net: the block further left moves right,
    with the blocks after it in its row."""
    rows = [row for channel in channels for row in (channel.upper, channel.lower)]
    for row in rows:
        x = 0
        for block in row:
            block.x = x
            x += block.width() + BLOCK_GAP
    for first, second, net in lined_up:
        shift = terminal_x(blocks[first], net) - terminal_x(blocks[second], net)
        moving = blocks[second] if shift > 0 else blocks[first]
        row = next(row for row in rows if moving in row)
        for block in row[row.index(moving):]:
            block.x += abs(shift)


def nested_depth(lower, upper):
    """Distance between the edges of a row facing up and the row facing down below it. Blocks
    that do not stand above one another may reach past each other, so that a tall block
    fills the space beside a short one."""
    depth = max(row_height(lower), row_height(upper)) + ROW_GAP
    for a in lower:
        for b in upper:
            if a.x < b.x + b.width() + BLOCK_GAP and b.x < a.x + a.width() + BLOCK_GAP:
                depth = max(depth, a.height() + ROW_GAP + b.height())
    return depth


def stack_rows(channels, wiring):
    """Stack the rows top down in pairs around a channel: the upper row faces down, the lower up."""
    channels[0].upper_edge = -row_height(channels[0].upper)
    for index, channel in enumerate(channels):
        if index:
            above = channels[index - 1]
            channel.upper_edge = above.lower_edge - nested_depth(above.lower, channel.upper)
        channel.lower_edge = channel.upper_edge - channel_height(channel, wiring)
        for block in channel.upper:
            block.facing_down = True
            block.edge = channel.upper_edge
        for block in channel.lower:
            block.facing_down = False
            block.edge = channel.lower_edge


def insert_blocks(top, channels):
    for block in all_blocks(channels):
        box = block.box()
        if block.facing_down:
            block.trans = db.Trans(db.Trans.R0, block.x - box.left, block.edge - block.bottom)
        else:
            block.trans = db.Trans(db.Trans.M0, block.x - box.left, block.edge + block.bottom)
        top.insert(db.CellInstArray(block.cell.cell_index(), block.trans))


# channel tracks

def world_terminals(block):
    for terminal in block.terminals:
        x1, x2 = block.world_x(terminal.x1, terminal.x2)
        yield terminal, x1, x2, block.edge


def channel_terminals(channel):
    for row, from_above in ((channel.upper, True), (channel.lower, False)):
        for block in row:
            for terminal, x1, x2, edge in world_terminals(block):
                yield block, terminal.net, x1, x2, from_above


def far_risers(channels, wiring):
    """Nets in more than one channel, joined left of all rows."""
    count = {}
    for channel in channels:
        for net in {net for _, net, _, _, _ in channel_terminals(channel)}:
            count[net] = count.get(net, 0) + 1
    shared = sorted((net for net in count if count[net] > 1),
                    key=lambda net: (wiring.stub_width(net), net))
    left = min(b.x for b in all_blocks(channels))
    risers = {}
    x = left - RISER_GAP
    for net in shared:
        width = wiring.stub_width(net)
        risers[net] = (x - width, x)
        x -= width + (QUIET_GAP if wiring.quiet(net) else LANE_GAP)
    return risers


def end_gap(a, b, wiring):
    return QUIET_GAP if wiring.quiet(a, b) else TRACK_END_GAP


def clash(a, b, wiring):
    gap = end_gap(a.net, b.net, wiring)
    return a.x1 < b.x2 + gap and b.x1 < a.x2 + gap


def plan_slots(tracks, reach, wiring):
    """Share rows of tracks among nets that do not overlap. Nets reached mainly from above go
    high, and a net goes just below the lowest row holding a net it overlaps, so that
    overlapping nets keep that order."""

    def key(net):
        above, total = reach[net]
        return -above / total, net

    slots = []
    for net in sorted(tracks, key=key):
        floor = 0
        for index, slot in enumerate(slots):
            if any(clash(tracks[net], tracks[other], wiring) for other in slot):
                floor = index + 1
        if floor == len(slots):
            slots.append([])
        slots[floor].append(net)
    return slots


def slot_gap(tracks, upper, lower, wiring):
    for a in upper:
        for b in lower:
            run = min(tracks[a].x2, tracks[b].x2) - max(tracks[a].x1, tracks[b].x1)
            if run > QUIET_RUN and wiring.quiet(a, b):
                return QUIET_GAP
    return TRACK_GAP


def plan_channel(channel, risers, wiring):
    tracks = {}
    reach = {}
    for _, net, x1, x2, from_above in channel_terminals(channel):
        if net not in tracks:
            tracks[net] = Track(net, x1, x2)
            reach[net] = (0, 0)
        track = tracks[net]
        track.x1, track.x2 = min(track.x1, x1), max(track.x2, x2)
        above, total = reach[net]
        reach[net] = (above + from_above, total + 1)
    for net, (x1, _) in risers.items():
        if net in tracks:
            tracks[net].x1 = min(tracks[net].x1, x1)
    channel.tracks = tracks
    channel.slots = plan_slots(tracks, reach, wiring)


def channel_height(channel, wiring):
    height = 2 * CHANNEL_MARGIN
    for index, slot in enumerate(channel.slots):
        height += max(wiring.track_width(net) for net in slot)
        if index:
            height += slot_gap(channel.tracks, channel.slots[index - 1], slot, wiring)
    return height


def place_tracks(channel, wiring):
    y = channel.upper_edge - CHANNEL_MARGIN
    for index, slot in enumerate(channel.slots):
        if index:
            y -= slot_gap(channel.tracks, channel.slots[index - 1], slot, wiring)
        height = max(wiring.track_width(net) for net in slot)
        for net in slot:
            track = channel.tracks[net]
            width = wiring.track_width(net)
            track.y2 = y - (height - width) // 2
            track.y1 = track.y2 - width
        y -= height


# routing

def route_row(top, row, tracks):
    # Rows above a channel come down on Metal2 and rows below come up on Metal4, so stubs
    # from the two sides never meet whatever their x.
    for block in row:
        for terminal, x1, x2, edge in world_terminals(block):
            track = tracks[terminal.net]
            if block.facing_down:
                if terminal.level > 2:
                    stack(top, x1, edge, x2, edge + TERMINAL_HEIGHT, 2, terminal.level)
                rect(top, "Metal2", x1, track.y1, x2, edge)
                vias(top, 2, x1, track.y1, x2, track.y2)
            else:
                low, high = sorted((terminal.level, 4))
                if low < high:
                    stack(top, x1, edge - TERMINAL_HEIGHT, x2, edge, low, high)
                rect(top, "Metal4", x1, edge, x2, track.y2)
                vias(top, 3, x1, track.y1, x2, track.y2)


def route_far_risers(top, channels, risers):
    for net, (x1, x2) in risers.items():
        tracks = [c.tracks[net] for c in channels if net in c.tracks]
        rect(top, "Metal2", x1, min(t.y1 for t in tracks), x2, max(t.y2 for t in tracks))
        for track in tracks:
            vias(top, 2, x1, track.y1, x2, track.y2)


def draw_tracks(top, channels):
    for channel in channels:
        for track in channel.tracks.values():
            rect(top, "Metal3", track.x1, track.y1, track.x2, track.y2)


def label_ports(top, ports, channels, blocks, pin_at, wiring):
    """Label each port where its current enters: on a block's own pin, on its track above the
    terminal of the block that pin_at names for it, or else at the track's left end."""
    pins = {net: box.transformed(block.trans) for block in blocks.values() for net, box in block.pins.items()}
    for port in ports:
        track = next((c.tracks[port] for c in channels if port in c.tracks), None)
        if port in pin_at:
            block = blocks[pin_at[port]]
            track = next(c.tracks[port] for c in channels if block in c.upper or block in c.lower)
        if track is None and port not in pins:
            raise ValueError(f"port {port} has no device")
        if port in pins:
            box = pins[port]
        elif port in pin_at:
            block = blocks[pin_at[port]]
            x1 = terminal_x(block, port)
            box = db.Box(x1, track.y1, x1 + wiring.stub_width(port), track.y2)
        else:
            box = db.Box(track.x1, track.y1, min(track.x2, track.x1 + 2000), track.y2)
        label(top, "Metal3.pin", port, box)


def route_channels(top, channels, wiring):
    """Plan the tracks of every channel, stack the rows around them, insert the blocks into top
    and route every terminal to its track. Nets in more than one channel are joined by risers
    left of all rows."""
    risers = far_risers(channels, wiring)
    for channel in channels:
        plan_channel(channel, risers, wiring)
    stack_rows(channels, wiring)
    insert_blocks(top, channels)

    for channel in channels:
        place_tracks(channel, wiring)
        route_row(top, channel.upper, channel.tracks)
        route_row(top, channel.lower, channel.tracks)
    route_far_risers(top, channels, risers)
    draw_tracks(top, channels)
