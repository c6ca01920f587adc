import pya

# klayout -b -r lvsdb_report.py -rd db=RUN/CELL.lvsdb
STATUS = {
    pya.NetlistCrossReference.Match: "match",
    pya.NetlistCrossReference.MatchWithWarning: "match with warning",
    pya.NetlistCrossReference.NoMatch: "no match",
    pya.NetlistCrossReference.Mismatch: "mismatch",
    pya.NetlistCrossReference.Skipped: "skipped",
    pya.NetlistCrossReference.None_: "none",
}


def device_text(device):
    if device is None:
        return "-"
    device_class = device.device_class()
    terminals = " ".join(
        "%s=%s" % (definition.name, device.net_for_terminal(definition.id()).expanded_name())
        for definition in device_class.terminal_definitions()
    )
    parameters = " ".join(
        "%s=%.4g" % (definition.name, device.parameter(definition.id()))
        for definition in device_class.parameter_definitions()
    )
    return "%s %s %s" % (device_class.name, terminals, parameters)


database = pya.LayoutVsSchematic()
database.read(db)
reference = database.xref()
for pair in reference.each_circuit_pair():
    name = (pair.first() or pair.second()).name
    print("circuit %s: %s" % (name, STATUS[pair.status()]))
    for pin in reference.each_pin_pair(pair):
        first, second = pin.first(), pin.second()
        print("  pin %s / %s: %s" % (first.name() if first else "-", second.name() if second else "-", STATUS[pin.status()]))
    for device in reference.each_device_pair(pair):
        print("  device: %s" % STATUS[device.status()])
        print("    layout    %s" % device_text(device.first()))
        print("    schematic %s" % device_text(device.second()))
    for net in reference.each_net_pair(pair):
        first, second = net.first(), net.second()
        print("  net %s / %s: %s" % (first.expanded_name() if first else "-", second.expanded_name() if second else "-", STATUS[net.status()]))
