"""ILFD layout"""

import os
import re
import sys

import gdstk

# Layers (layer, datatype)
ACTIV, POLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
NWELL, NBULAY = (31, 0), (32, 0)
M1, M2, M3, M4, M5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
TM1, TM2, TOPVIA2 = (126, 0), (134, 0), (133, 0)
LABEL = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25), M5: (67, 25), TM1: (126, 25), TM2: (134, 25)}

# Stage pitch and the rows of a stage, in um
STAGE_WIDTH = 56.5
TAIL_Y = 3.0
IB_Y = 9.3
NPN_Y = 13.5
TRACK_Y = 19.0
TRACK_PITCH = 2.0
TANK_P_Y, TANK_N_Y = 32.0, 36.0
CIN_Y = 39.0

# Cap column above the injection cap: (cell, size, bottom plate net), bottom to top
COLUMN = [("cmim_6p32", 6.32, "vss"), ("cmim_8p64", 8.64, "switch1"), ("cmim_6p11", 6.11, "switch0"),
          ("cmim_6p53", 6.53, "varactor1"), ("cmim_6p53", 6.53, "varactor2"),
          ("cmim_6p53", 6.53, "varactor3"), ("cmim_6p53", 6.53, "varactor4")]
COLUMN_Y = CIN_Y + 6.0 + 4.5
CAP_GAP = 1.5
VFINE_Y = 109.8
BUS_Y = 116.5

# Columns of a half stage, as distance from the stage centre
U_IN, U_OUT = 6.7, 9.6
U_NPN = (3.35, 10.05)
U_VDD18 = 2.5
U_TAB = 3.3
U_CAP = 10.6
U_RESISTOR = 20.6
RESISTOR_PITCH = 1.4
U_VSS = 27.6

# Resistor of each cap's bottom plate: (device, length, column, bus)
RESISTORS = {"gate": ("rppd_20", 20.0, 2, "vdd18"), "switch1": ("rppd_40", 40.0, 3, "vss"),
             "switch0": ("rppd_40", 40.0, 4, "vss"), "varactor1": ("rppd_10", 10.0, 0, "tap1"),
             "varactor2": ("rppd_10", 10.0, 1, "tap2"), "varactor3": ("rppd_10", 10.0, 0, "tap3"),
             "varactor4": ("rppd_10", 10.0, 1, "tap4")}

# Top buses, bottom to top
BUSES = ["tap1", "tap2", "tap3", "tap4", "vdd18", "vss"]


def bus_y(name):
    return BUS_Y + 0.7 * BUSES.index(name)


def cap_rows():
    """{bottom plate net: (cell, size, lower edge, centre)} of the cap column."""
    rows, y = {}, COLUMN_Y
    for name, size, net in COLUMN:
        rows[net] = (name, size, y, y + size / 2)
        y += size + CAP_GAP
    return rows


class Drawing:
    def __init__(self, devices):
        self.devices = devices
        self.cell = gdstk.Cell("ilfd")
        self.wells = []

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def hline(self, layer, x0, x1, y, width=0.3):
        self.rect(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def vline(self, layer, x, y0, y1, width=0.3):
        self.rect(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    def place(self, name, x, y, mirrored=False):
        self.cell.add(gdstk.Reference(self.devices[name], (x, y), rotation=3.141592653589793 if mirrored else 0,
                                      x_reflection=mirrored))

    def via(self, x, y, low, high):
        order = [M1, M2, M3, M4, M5]
        names = {M1: "via_m1_m2", M2: "via_m2_m3", M3: "via_m3_m4", M4: "via_m4_m5"}
        for layer in order[order.index(low):order.index(high)]:
            self.place(names[layer], x, y)

        # Pad the layers in between to their least area
        for layer in order[order.index(low) + 1:order.index(high)]:
            self.rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    def contacts(self, x0, y0, x1, y1, pitch=0.36):
        """A row or column of contacts along the middle of a box."""
        size = 0.16
        if x1 - x0 >= y1 - y0:
            count = max(1, int((x1 - x0 - size) / pitch) + 1)
            start = (x0 + x1) / 2 - (count - 1) * pitch / 2
            y = (y0 + y1) / 2
            for index in range(count):
                x = start + index * pitch
                self.rect(CONT, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        else:
            count = max(1, int((y1 - y0 - size) / pitch) + 1)
            start = (y0 + y1) / 2 - (count - 1) * pitch / 2
            x = (x0 + x1) / 2
            for index in range(count):
                y = start + index * pitch
                self.rect(CONT, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def ptap(self, x0, y0, x1, y1):
        """Substrate or p-well tie: Activ in pSD with contacts under Metal1."""
        self.rect(ACTIV, x0, y0, x1, y1)
        self.rect(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        inset = 0.17
        self.contacts(x0 + inset, y0 + inset, x1 - inset, y1 - inset)
        self.rect(M1, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)

    def ntap(self, x0, y0, x1, y1):
        """N-well tie: n+ Activ with contacts under Metal1."""
        self.rect(ACTIV, x0, y0, x1, y1)
        inset = 0.17
        self.contacts(x0 + inset, y0 + inset, x1 - inset, y1 - inset)
        self.rect(M1, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)


class Side:
    """Half a stage drawn as distance u from the stage centre, mirrored for the n side."""

    def __init__(self, drawing, centre, sign):
        self.d = drawing
        self.centre = centre
        self.sign = sign

    def x(self, u):
        return self.centre + self.sign * u

    def rect(self, layer, u0, y0, u1, y1):
        self.d.rect(layer, self.x(u0), y0, self.x(u1), y1)

    def hline(self, layer, u0, u1, y, width=0.3):
        self.d.hline(layer, self.x(u0), self.x(u1), y, width)

    def vline(self, layer, u, y0, y1, width=0.3):
        self.d.vline(layer, self.x(u), y0, y1, width)

    def via(self, u, y, low, high):
        self.d.via(self.x(u), y, low, high)

    def place(self, name, u, y, width):
        """Place a device whose inner edge is at u; local x runs outward on the p side."""
        if self.sign < 0:
            self.d.place(name, self.x(u + width), y)
        else:
            self.d.place(name, self.x(u + width), y, mirrored=True)

    def local(self, u, width, x_local):
        """u of a point at x_local inside a device placed at u."""
        return u + width - x_local


def mos_gate_bar(d, x0, y0, ng, pitch, length, top=False, finger_width=None):
    """Join the gate fingers of a kit MOS with a poly bar and contact it; returns the Metal1 pad centre."""
    first = x0 + 0.34
    last = x0 + 0.34 + (ng - 1) * pitch + length
    if last - first < 0.4:
        middle = (first + last) / 2
        first, last = middle - 0.2, middle + 0.2
    if top:
        y_low, y_high = y0 + finger_width + 0.18, y0 + finger_width + 0.62
    else:
        y_low, y_high = y0 - 0.62, y0 - 0.18
    d.rect(POLY, first, y_low, last, y_high)
    middle_y = (y_low + y_high) / 2
    count = max(1, int((last - first - 0.3) / 0.36) + 1)
    start = (first + last) / 2 - (count - 1) * 0.36 / 2
    for index in range(count):
        x = start + index * 0.36
        d.rect(CONT, x - 0.08, middle_y - 0.08, x + 0.08, middle_y + 0.08)
    d.rect(M1, start - 0.13, middle_y - 0.13, start + (count - 1) * 0.36 + 0.13, middle_y + 0.13)
    return (first + last) / 2, middle_y


def strip_x(x0, index, pitch):
    return x0 + 0.15 + index * pitch


def iso_well(d, x0, y0, x1, y1, tie_side, net):
    """Isolated p-well around the Activ box (x0, y0, x1, y1): nBuLay, an NWell ring and its tie on one side.
    Records the well's junction sizes and returns the ring tie's centre."""
    d.rect(NBULAY, x0 - 1.24, y0 - 1.24, x1 + 1.24, y1 + 1.24)
    hole = (x0 - 0.39, y0 - 0.39, x1 + 0.39, y1 + 0.39)
    ring = 1.6
    outer = (hole[0] - ring, hole[1] - ring, hole[2] + ring, hole[3] + ring)
    d.rect(NWELL, outer[0], outer[1], hole[0], outer[3])
    d.rect(NWELL, hole[2], outer[1], outer[2], outer[3])
    d.rect(NWELL, hole[0], outer[1], hole[2], hole[1])
    d.rect(NWELL, hole[0], hole[3], hole[2], outer[3])
    d.wells.append((net, hole[2] - hole[0], hole[3] - hole[1], outer[2] - outer[0], outer[3] - outer[1]))
    if tie_side < 0:
        tie = (outer[0] + 0.24, hole[1], hole[0] - 0.24, hole[3])
    else:
        tie = (hole[2] + 0.24, hole[1], outer[2] - 0.24, hole[3])
    d.ntap(*tie)
    return (tie[0] + tie[2]) / 2, (tie[1] + tie[3]) / 2




def draw_tail(d, centre):
    x0 = centre - 6.27
    pitch, ng, finger = 0.51, 24, 5.0
    d.place("nmos_tail", x0, TAIL_Y)

    # Sources down to the vss rail
    for index in range(0, ng + 1, 2):
        x = x0 + 0.07 + index * pitch
        d.rect(M1, x, 0.5, x + 0.16, TAIL_Y + 0.1)

    # Drains to the emitters
    for index in range(1, ng + 1, 2):
        d.place("via_m1_m2", strip_x(x0, index, pitch), TAIL_Y + 4.3)
    d.hline(M2, centre - 10.4, centre + 10.4, TAIL_Y + 4.3)

    # Gate to the ib bus
    gx, gy = mos_gate_bar(d, x0, TAIL_Y, ng, pitch, 0.13, top=True, finger_width=finger)
    d.via(centre, gy, M1, M3)
    d.vline(M3, centre, gy, IB_Y)
    d.via(centre, IB_Y, M3, M4)


def draw_switch(d, centre, name, ng, cap_centre):
    """Coarse switch between the p and n plates of its cap pair; returns its gate bus height."""
    pitch = 0.51
    width = {4: 2.34, 8: 4.38}[ng]
    x0, y0 = centre - width / 2, cap_centre - 1.0
    d.place(name, x0, y0)

    # Even strips to the n plate, odd strips to the p plate
    for index in range(ng + 1):
        d.place("via_m1_m2", strip_x(x0, index, pitch), y0 + (0.5 if index % 2 == 0 else 1.5))
    d.hline(M2, strip_x(x0, 0, pitch), centre + U_TAB, y0 + 0.5)
    d.hline(M2, centre - U_TAB, strip_x(x0, ng - 1, pitch), y0 + 1.5)
    for sign, y in ((1, y0 + 0.5), (-1, y0 + 1.5)):
        d.via(centre + sign * U_TAB, y, M2, M5)
        d.hline(M5, centre + sign * U_TAB, centre + sign * (U_CAP - 0.3), y, width=0.6)

    # Gate to its bus
    gx, gy = mos_gate_bar(d, x0, y0, ng, pitch, 0.13)
    d.via(gx, gy, M1, M4)
    return gy


def draw_npn_pair(side):
    d = side.d
    for u in U_NPN:
        x = side.x(u)
        d.place("npn13G2", x, NPN_Y)

        # Emitter down to the tail drain bar
        d.via(x, NPN_Y, M2, M3)
        d.vline(M3, x, TAIL_Y + 4.3, NPN_Y)
        d.via(x, TAIL_Y + 4.3, M2, M3)

        # Base and collector strips up to Metal2
        d.place("via_m1_m2", x, NPN_Y - 1.14)
        d.place("via_m1_m2", x, NPN_Y + 1.13)

    # Bases to the input riser, collectors to the output spine
    side.hline(M2, 2.6, 10.8, NPN_Y - 1.14, width=0.2)
    side.via(U_IN, NPN_Y - 1.14, M2, M3)
    side.hline(M2, 2.6, 10.8, NPN_Y + 1.13, width=0.2)
    side.via(U_OUT, NPN_Y + 1.13, M2, M3)


def draw_load(side, gate_y, net):
    """Load in its own p-well beside the injection cap, gate on the cap's bottom plate."""
    d = side.d
    width = 1.32
    u0, y0 = 5.0, gate_y + 1.0
    side.place("nmos_load", u0, y0, width)

    def u(x_local):
        return side.local(u0, width, x_local)

    # p-well tie on the outer side, joined to both sources
    side.rect(ACTIV, u(-0.5), y0 - 0.62, u(-1.0), y0 + 3.1)
    side.rect(PSD, u(-0.4), y0 - 0.72, u(-1.1), y0 + 3.2)
    for index in range(9):
        y = y0 - 0.42 + index * 0.38
        side.rect(CONT, u(-0.83), y - 0.08, u(-0.67), y + 0.08)
    side.rect(M1, u(-0.88), y0 - 0.57, u(-0.62), y0 + 3.1)
    for x_local in (0.07, 1.09):
        side.rect(M1, u(x_local), y0, u(x_local + 0.16), y0 + 3.1)
    side.rect(M1, u(-0.88), y0 + 2.85, u(1.25), y0 + 3.1)

    # Sources and well out to the output spine
    side.via(u(-0.75), y0 + 2.975, M1, M2)
    side.hline(M2, u(-0.75), U_OUT, y0 + 2.975, width=0.25)
    side.via(U_OUT, y0 + 2.975, M2, M3)

    # Isolated well, its tie on the inner side
    ax0, ax1 = sorted((side.x(u(-1.0)), side.x(u(1.32))))
    tie_x, tie_y = iso_well(d, ax0, y0 - 0.62, ax1, y0 + 3.1, -side.sign, net)

    # Drain to the ring tie and on to the vdd18 line
    side.via(u(0.66), y0 + 1.25, M1, M2)
    d.hline(M2, side.x(u(0.66)), side.x(U_VDD18), y0 + 1.25)
    d.via(tie_x, y0 + 1.25, M1, M2)
    side.via(U_VDD18, y0 + 1.25, M2, M3)

    # Gate down to the injection cap's tab
    d.rect(POLY, side.x(u(0.34)), y0 - 0.62, side.x(u(0.98)), y0 - 0.18)
    for x_local in (0.41, 0.75):
        side.rect(CONT, u(x_local), y0 - 0.48, u(x_local + 0.16), y0 - 0.32)
    side.rect(M1, u(0.36), y0 - 0.53, u(0.96), y0 - 0.27)
    side.vline(M1, u(0.66), y0 - 0.4, gate_y, width=0.26)
    side.via(u(0.66), gate_y, M1, M5)
    side.hline(M5, u(0.66), U_CAP - 0.3, gate_y, width=0.6)


def draw_varactors(side, rows):
    """Four varactors in one p-well on vfine, each gate beside its cap."""
    d = side.d
    width = 2.06
    u0 = 5.0
    bottoms = []
    for bit in range(1, 5):
        centre = rows[f"varactor{bit}"][3]
        y0 = centre + 1.0
        bottoms.append(y0)
        side.place("nmos_varactor", u0, y0, width)

        def u(x_local):
            return side.local(u0, width, x_local)

        # Strips up to the vfine bar, and the bar in to the well tie
        for x_local in (0.07, 0.95, 1.83):
            side.rect(M1, u(x_local), y0, u(x_local + 0.16), y0 + 2.9)
        side.rect(M1, 4.02, y0 + 2.65, u(0.07), y0 + 2.9)

        # Gate down to its cap's tab
        d.rect(POLY, side.x(u(0.34)), y0 - 0.62, side.x(u(1.72)), y0 - 0.18)
        for x_local in (0.51, 1.39):
            side.rect(CONT, u(x_local), y0 - 0.48, u(x_local + 0.16), y0 - 0.32)
        side.rect(M1, u(0.46), y0 - 0.53, u(1.60), y0 - 0.27)
        side.vline(M1, u(1.03), y0 - 0.4, centre, width=0.26)
        side.via(u(1.03), centre, M1, M5)
        side.hline(M5, u(1.03), U_CAP - 0.3, centre, width=0.6)

    # Well tie on the inner side, along the whole well
    low, high = bottoms[0] - 0.62, bottoms[-1] + 3.1
    side.rect(ACTIV, 4.0, low, 4.5, high)
    side.rect(PSD, 3.9, low - 0.1, 4.6, high + 0.1)
    count = int((high - low - 0.5) / 0.38) + 1
    for index in range(count):
        y = low + 0.25 + index * 0.38
        side.rect(CONT, 4.17, y - 0.08, 4.33, y + 0.08)
    side.rect(M1, 4.12, low + 0.12, 4.38, VFINE_Y)
    side.via(4.25, VFINE_Y, M1, M4)

    # Isolated well, its tie on the inner side under the vdd18 line
    ax0, ax1 = sorted((side.x(4.0), side.x(u0 + width)))
    tie_x, tie_y = iso_well(d, ax0, low, ax1, high, -side.sign, "vfine")
    for y in (low + 1.0, (low + high) / 2, high - 1.0):
        d.via(side.x(U_VDD18), y, M1, M3)


def draw_caps(side, rows):
    """Injection cap and the column of caps whose top plates are the stage output."""
    d = side.d

    # Injection cap, gate tab in to the load, tank stub down under both tank buses
    side.place("cmim_6p00", U_CAP, CIN_Y, 6.0)
    gate_y = CIN_Y + 3.0
    side.rect(TM1, U_CAP + 2.0, TANK_P_Y - 1.5, U_CAP + 4.0, CIN_Y + 1.0)
    tank_y = TANK_P_Y if side.sign < 0 else TANK_N_Y
    side.rect(TOPVIA2, U_CAP + 2.55, tank_y - 0.45, U_CAP + 3.45, tank_y + 0.45)

    # Column of caps with its bottom plate tabs out to the resistors
    for net, (name, size, y, centre) in rows.items():
        side.place(name, U_CAP, y, size)
        if net == "vss":
            side.hline(M5, U_CAP + size + 0.3, U_VSS, centre, width=0.6)
            side.via(U_VSS, centre, M3, M5)

    # Top plates joined over the column and down to the output spine
    top = max(y + size for name, size, y, centre in rows.values())
    land = COLUMN_Y - 2.3
    side.rect(TM1, U_CAP + 0.6, land - 0.82, U_CAP + 3.4, top - 0.5)
    side.via(U_OUT, land, M3, M5)
    side.rect(M5, U_OUT - 0.31, land - 0.31, U_CAP + 2.31, land + 0.31)
    d.place("via_m5_tm1", side.x(U_CAP + 2.0), land)
    side.vline(M3, U_OUT, NPN_Y + 1.13, land)
    return gate_y


def draw_resistors(side, rows, gate_y):
    """Each bottom plate out to its resistor, and each resistor's far end up to its bus."""
    d = side.d
    plates = {net: (size, centre) for net, (name, size, y, centre) in rows.items()}
    plates["gate"] = (6.0, gate_y)
    for net, (name, length, column, bus) in RESISTORS.items():
        size, centre = plates[net]
        x0 = U_RESISTOR + RESISTOR_PITCH * column
        head = x0 + 0.25
        side.place(name, x0, centre + 0.28, 0.5)

        # Plate out to the bottom head
        side.hline(M5, U_CAP + size + 0.3, head, centre, width=0.6)
        side.via(head, centre, M1, M5)

        # Top head up to the bus, beside the upper resistor of a shared column
        top = centre + 0.28 + length + 0.28
        shared = [other for other, values in RESISTORS.items() if values[2] == column and other != net]
        riser = head
        if shared and plates[shared[0]][1] > centre:
            riser = head + 0.7
            side.via(head, top, M1, M2)
            side.hline(M2, head, riser, top)
            side.via(riser, top, M2, M3)
        else:
            side.via(head, top, M1, M3)
        side.vline(M3, riser, top, bus_y(bus))
        side.via(riser, bus_y(bus), M3, M4)


def draw_stage(d, index, ring_in, ring_out):
    left = index * STAGE_WIDTH
    centre = left + STAGE_WIDTH / 2
    rows = cap_rows()

    # Substrate rail along the bottom
    d.rect(M1, left, 0.0, left + STAGE_WIDTH, 1.0)
    d.ptap(left + 0.5, 0.2, left + STAGE_WIDTH - 0.5, 0.8)

    draw_tail(d, centre)
    insert1_y = draw_switch(d, centre, "nmos_switch1", 8, rows["switch1"][3])
    insert0_y = draw_switch(d, centre, "nmos_switch0", 4, rows["switch0"][3])

    for sign, suffix in ((-1, "p"), (1, "n")):
        side = Side(d, centre, sign)
        draw_npn_pair(side)

        # Ring tracks
        track_in = TRACK_Y + TRACK_PITCH * ring_in[suffix]
        track_out = TRACK_Y + TRACK_PITCH * ring_out[suffix]
        side.vline(M3, U_IN, NPN_Y - 1.14, track_in)
        side.via(U_IN, track_in, M3, M4)
        side.via(U_OUT, track_out, M3, M4)

        gate_y = draw_caps(side, rows)
        draw_load(side, gate_y, f"ring{index + 1}_{suffix}")
        draw_varactors(side, rows)
        draw_resistors(side, rows, gate_y)

        # vdd18 line for the well ties, vss spine at the stage edge
        side.vline(M3, U_VDD18, gate_y, bus_y("vdd18"))
        side.via(U_VDD18, bus_y("vdd18"), M3, M4)
        side.vline(M3, U_VSS, 0.5, bus_y("vss"))
        side.via(U_VSS, 0.5, M1, M3)
        side.via(U_VSS, bus_y("vss"), M3, M4)
    return insert0_y, insert1_y


def lvs_schematic(source, target):
    """The block's schematic without its estimated wire loads, which the extraction replaces."""
    with open(source) as handle:
        lines = [line for line in handle if not re.match(r"\s*cw_", line, re.I)]
    with open(target, "w") as handle:
        handle.writelines(lines)


EXTRA_X = 3 * STAGE_WIDTH
VSS_X, VDD_X = EXTRA_X + 1.0, EXTRA_X + 1.8
OUT_BIAS_Y, VDD_Y = BUS_Y + 0.7 * len(BUSES), BUS_Y + 0.7 * (len(BUSES) + 1)
OUTPUT_CAP_X = {"p": EXTRA_X + 4.0, "n": EXTRA_X + 19.0}
OUTPUT_CAP_Y = 40.0
EXTRA_RESISTOR_Y = 76.0
RIGHT = EXTRA_X + 34.0


def draw_reference(d):
    """Diode-connected reference of the tail mirrors."""
    x0, y0 = EXTRA_X + 4.0, TAIL_Y
    d.place("nmos_ref", x0, y0)
    d.rect(M1, x0 + 0.07, 0.5, x0 + 0.23, y0 + 0.1)
    gx, gy = mos_gate_bar(d, x0, y0, 1, 0.51, 0.13, top=True, finger_width=2.0)
    d.rect(M1, x0 + 0.58, y0, x0 + 0.74, gy + 0.13)
    d.rect(M1, gx - 0.2, gy - 0.13, x0 + 0.74, gy + 0.13)
    d.via(gx, gy, M1, M3)
    d.vline(M3, gx, gy, IB_Y)
    d.via(gx, IB_Y, M3, M4)


def draw_inverter(d, x0, y0, coarse, insert_y):
    """Coarse bit inverter from vdd: NMOS below, PMOS above, one gate."""
    d.place("nmos_inverter", x0, y0)
    p_y = y0 + 2.5
    d.place("pmos_inverter", x0, p_y)

    # Shared gate between the two devices
    d.rect(POLY, x0 + 0.34, y0 + 1.0, x0 + 0.47, p_y)
    d.rect(POLY, x0 + 0.2, y0 + 1.45, x0 + 0.61, y0 + 1.85)
    d.rect(CONT, x0 + 0.325, y0 + 1.57, x0 + 0.485, y0 + 1.73)
    d.rect(M1, x0 + 0.2, y0 + 1.52, x0 + 0.61, y0 + 1.78)
    d.label(M1, coarse, x0 + 0.4, y0 + 1.65)

    # Drains to the insert bus
    d.via(x0 + 0.66, y0 + 0.5, M1, M2)
    d.via(x0 + 0.66, p_y + 1.0, M1, M2)
    d.vline(M2, x0 + 0.66, y0 + 0.5, p_y + 1.0)
    d.via(x0 + 0.66, insert_y, M2, M4)

    # Sources to vss and vdd
    d.via(x0 + 0.15, y0 + 0.5, M1, M2)
    d.hline(M2, VSS_X, x0 + 0.15, y0 + 0.5)
    d.via(VSS_X, y0 + 0.5, M2, M3)
    d.via(x0 + 0.15, p_y + 1.5, M1, M2)
    d.hline(M2, VDD_X, x0 + 0.15, p_y + 1.5)
    d.via(VDD_X, p_y + 1.5, M2, M3)

    # Substrate tie beside the NMOS, on its source
    d.ptap(x0 - 1.2, y0, x0 - 0.6, y0 + 1.0)
    d.rect(M1, x0 - 1.08, y0 + 0.2, x0 + 0.23, y0 + 0.45)

    # N-well tie beside the PMOS, on its source
    d.rect(NWELL, x0 - 1.1, p_y - 0.31, x0 + 1.12, p_y + 2.31)
    d.ntap(x0 - 0.86, p_y + 0.2, x0 - 0.4, p_y + 1.8)
    d.rect(M1, x0 - 0.74, p_y + 1.35, x0 + 0.23, p_y + 1.65)


def draw_output(d):
    """Output coupling caps from stage 3 and their bias divider."""
    ends = {}
    for suffix, track in (("p", 4), ("n", 5)):
        x0 = OUTPUT_CAP_X[suffix]
        d.place("cmim_12p9", x0, OUTPUT_CAP_Y)

        # Ring track up to the top plate
        feed_x = x0 + 6.45
        d.via(feed_x, TRACK_Y + TRACK_PITCH * track, M3, M4)
        d.vline(M3, feed_x, TRACK_Y + TRACK_PITCH * track, OUTPUT_CAP_Y - 4.0)
        d.via(feed_x, OUTPUT_CAP_Y - 4.0, M3, M5)
        d.rect(M5, feed_x - 0.31, OUTPUT_CAP_Y - 4.31, feed_x + 1.31, OUTPUT_CAP_Y - 3.69)
        d.place("via_m5_tm1", feed_x + 1.0, OUTPUT_CAP_Y - 4.0)
        d.rect(TM1, feed_x - 0.5, OUTPUT_CAP_Y - 4.82, feed_x + 1.82, OUTPUT_CAP_Y + 1.0)

        # Bottom plate up to the output
        out_x = x0 + 3.0
        d.rect(M5, out_x - 0.3, OUTPUT_CAP_Y + 12.9, out_x + 0.3, OUTPUT_CAP_Y + 15.0)
        d.via(out_x, OUTPUT_CAP_Y + 14.8, M3, M5)
        d.label(M3, "out_" + suffix, out_x, OUTPUT_CAP_Y + 14.8)
        ends["out_" + suffix] = (out_x, OUTPUT_CAP_Y + 14.8)
    return ends


def draw_extra_resistors(d, ends):
    """Fine trim ladder and output bias divider, each end up to its bus."""
    buses = {name: BUS_Y + 0.7 * index for index, name in enumerate(BUSES)}
    buses.update(out_bias=OUT_BIAS_Y, vdd=VDD_Y)
    rows = [("rppd_19p3", 19.3, "vss", "tap1"), ("rppd_6p2", 6.2, "tap1", "tap2"), ("rppd_6p2", 6.2, "tap2", "tap3"),
            ("rppd_6p2", 6.2, "tap3", "tap4"), ("rppd_19p8", 19.8, "tap4", "vdd18"),
            ("rppd_38", 38.0, "vss", "out_bias"), ("rppd_10", 10.0, "out_bias", "vdd"),
            ("rppd_10", 10.0, "out_p", "out_bias"), ("rppd_10", 10.0, "out_n", "out_bias")]
    for index, (name, length, low, high) in enumerate(rows):
        x0 = EXTRA_X + 3.0 + 1.6 * index
        y0 = EXTRA_RESISTOR_Y
        d.place(name, x0, y0)
        centre = x0 + 0.25
        bottom, top = y0 - 0.28, y0 + length + 0.28

        # Top head straight up
        d.via(centre, top, M1, M3)
        d.vline(M3, centre, top, buses[high])
        d.via(centre, buses[high], M3, M4)

        # Bottom head out beside the body, then up to its bus or down to the output cap
        side_x = centre + 0.8
        d.via(centre, bottom, M1, M2)
        d.hline(M2, centre, side_x, bottom)
        d.via(side_x, bottom, M2, M3)
        if low in buses:
            d.vline(M3, side_x, bottom, buses[low])
            d.via(side_x, buses[low], M3, M4)
        else:
            out_x, out_y = ends[low]
            d.vline(M3, side_x, bottom, out_y + 2.0)
            d.hline(M3, out_x, side_x, out_y + 2.0)
            d.vline(M3, out_x, out_y, out_y + 2.0)


def draw_extras(d, insert0_y, insert1_y):
    # Rail and supply spines of the extra column
    d.rect(M1, EXTRA_X, 0.0, RIGHT, 1.0)
    d.ptap(EXTRA_X + 0.5, 0.2, RIGHT - 0.5, 0.8)
    d.vline(M3, VSS_X, 0.5, BUSES.index("vss") * 0.7 + BUS_Y)
    d.via(VSS_X, 0.5, M1, M3)
    d.via(VSS_X, BUSES.index("vss") * 0.7 + BUS_Y, M3, M4)
    d.vline(M3, VDD_X, min(insert0_y, insert1_y) - 2.0, VDD_Y)
    d.via(VDD_X, VDD_Y, M3, M4)

    draw_reference(d)
    draw_inverter(d, EXTRA_X + 4.0, insert0_y - 1.6, "coarse0", insert0_y)
    draw_inverter(d, EXTRA_X + 8.0, insert1_y - 1.2, "coarse1", insert1_y)
    ends = draw_output(d)
    draw_extra_resistors(d, ends)
    d.hline(M4, EXTRA_X, RIGHT, OUT_BIAS_Y)
    d.hline(M4, EXTRA_X, RIGHT, VDD_Y)
    d.label(M4, "vdd", RIGHT - 0.5, VDD_Y)


def main(folder):
    d = Drawing(load_devices(folder))

    # Three stages; ring net k runs on tracks 2k - 2 (p) and 2k - 1 (n)
    tracks = {1: {"p": 0, "n": 1}, 2: {"p": 2, "n": 3}, 3: {"p": 4, "n": 5}}
    for index in range(3):
        insert0_y, insert1_y = draw_stage(d, index, tracks[(index + 2) % 3 + 1], tracks[index + 1])
    draw_extras(d, insert0_y, insert1_y)

    # Ring tracks, each only from its driving stage to the next and, for ring 3, on to the output caps
    for ring, pair in tracks.items():
        driver, receiver = ring - 1, ring % 3
        for suffix, sign in (("p", -1), ("n", 1)):
            ends = [driver * STAGE_WIDTH + STAGE_WIDTH / 2 + sign * U_OUT,
                    receiver * STAGE_WIDTH + STAGE_WIDTH / 2 + sign * U_IN]
            if ring == 3:
                ends.append(OUTPUT_CAP_X[suffix] + 6.45)
            d.hline(M4, min(ends), max(ends), TRACK_Y + TRACK_PITCH * pair[suffix])

    # Buses across the stages
    for name, y in (("ib", IB_Y), ("vfine", VFINE_Y)):
        d.hline(M4, 0.0, 3 * STAGE_WIDTH, y)
        d.label(M4, name, 0.5, y)
    d.hline(M4, 0.0, EXTRA_X + 4.0 + 0.66, insert0_y)
    d.hline(M4, 0.0, EXTRA_X + 8.0 + 0.66, insert1_y)
    d.hline(M4, 0.0, EXTRA_X + 5.0, IB_Y)
    for index, bus in enumerate(BUSES):
        d.hline(M4, 0.0, RIGHT, BUS_Y + 0.7 * index)
    d.label(M4, "vdd18", 0.5, BUS_Y + 0.7 * BUSES.index("vdd18"))
    d.label(M4, "vss", 0.5, BUS_Y + 0.7 * BUSES.index("vss"))
    for name, y in (("tank_p", TANK_P_Y), ("tank_n", TANK_N_Y)):
        d.rect(TM2, 0.0, y - 1.0, 3 * STAGE_WIDTH, y + 1.0)
        d.label(TM2, name, 1.0, y)

    library = gdstk.Library("ilfd", unit=1e-6, precision=1e-9)
    for cell in d.devices.values():
        library.add(cell)
    library.add(d.cell)
    library.write_gds(os.path.join(folder, "ilfd.gds"))
    lvs_schematic(os.path.join(os.path.dirname(__file__), "..", "blocks", "ilfd.sp"), os.path.join(folder, "ilfd.sp"))

    # Isolated wells for the extraction, which Magic does not give
    with open(os.path.join(folder, "ilfd_wells.csv"), "w") as handle:
        handle.write("net,width_um,height_um,outer_width_um,outer_height_um\n")
        for net, width, height, outer_width, outer_height in d.wells:
            handle.write(f"{net},{width:.3f},{height:.3f},{outer_width:.3f},{outer_height:.3f}\n")
    print(f"ilfd: wrote {folder}/ilfd.gds, {folder}/ilfd.sp and {folder}/ilfd_wells.csv ({len(d.wells)} wells)")


def load_devices(folder):
    """The kit's npn13G2 and the PCell devices that devices.py wrote."""
    cells = {cell.name: cell for cell in gdstk.read_gds(os.path.join(folder, "devices.gds")).cells}
    kit = gdstk.read_gds(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds",
                                      "sg13g2_pr.gds"))
    npn = next(cell for cell in kit.cells if cell.name == "npn13G2")
    cells["npn13G2"] = npn
    for dependency in npn.dependencies(True):
        cells[dependency.name] = dependency
    return cells


if __name__ == "__main__":
    main(sys.argv[1])
