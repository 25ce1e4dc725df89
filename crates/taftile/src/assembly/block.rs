// ============================================================================
// block.rs : placement, channels and trunks of one block
// ============================================================================

use std::collections::BTreeMap;

use crate::assembly::columns::{assign_levels, spread, Column, Crowded};
use crate::assembly::floorplan::{Connection, Floorplan, FloorplanError, NetClass, PinName, Sense};
use crate::assembly::gaps::{allows, edges, need, side_index, Side};
use crate::assembly::library::LibraryCell;
use crate::assembly::metal::*;
use crate::tiler::cell::um;
use crate::tiler::geometry::Rect;
use crate::tiler::rules::Layer;

/// One placed subcell.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub mirror: bool,
    pub row: usize,
    /// Lower left corner of the cell's outline.
    pub x: i64,
    pub y: i64,
    pub width: i64,
    pub height: i64,
}

impl Instance {
    pub fn outline(&self) -> Rect {
        Rect::new(self.x, self.y, self.x + self.width, self.y + self.height)
    }
}

/// A drawn shape of the top cell and the net it belongs to.
#[derive(Clone, Debug, PartialEq)]
pub struct Wire {
    pub layer: Layer,
    pub rect: Rect,
    pub net: String,
}

/// The meeting point of a star net, where its main track lands on the
/// column of the star pin.
#[derive(Clone, Debug, PartialEq)]
pub struct StarPoint {
    pub net: String,
    pub pin: PinName,
    pub x: i64,
    pub y: i64,
}

#[derive(Clone, Debug)]
pub struct Block {
    pub name: String,
    pub width: i64,
    pub height: i64,
    pub instances: Vec<Instance>,
    pub wires: Vec<Wire>,
    /// Each block port's pin on met3 at the left edge.
    pub ports: Vec<(String, Rect)>,
    pub stars: Vec<StarPoint>,
}

/// A track of one net in one channel.
#[derive(Clone, Debug)]
struct Track {
    net: String,
    sense: bool,
    y0: i64,
    y1: i64,
    x0: i64,
    x1: i64,
}

impl Track {
    fn rect(&self) -> Rect {
        Rect::new(self.x0, self.y0, self.x1, self.y1)
    }

    fn cover(&mut self, x0: i64, x1: i64) {
        self.x0 = self.x0.min(x0);
        self.x1 = self.x1.max(x1);
    }
}

/// The routing above one row.
struct Channel {
    columns: Vec<Column>,
    /// The column of each star point, by net.
    points: BTreeMap<String, usize>,
    /// Bottom of each jog level and its wire height.
    levels: Vec<(i64, i64)>,
    tracks: Vec<Track>,
    top: i64,
}

fn crowded(floorplan: &Floorplan, row: usize, crowded: Crowded) -> FloorplanError {
    floorplan.fail(
        &format!("row[{row}]"),
        format!(
            "pins {} and {} need one column: their pads cannot keep the met2 spacing of {} um",
            crowded.first,
            crowded.second,
            um(MET2_SPACE)
        ),
    )
}

// ----------------------------------------------------------------------------
// Placement
// ----------------------------------------------------------------------------

/// Place every row from the left with its asked gaps, each gap checked
/// against the layers at the two facing edges. Rows get their heights later.
fn place_rows(floorplan: &Floorplan, cells: &BTreeMap<String, LibraryCell>) -> Result<Vec<Vec<Instance>>, FloorplanError> {
    let mut rows = Vec::new();
    for (row_index, row) in floorplan.rows.iter().enumerate() {
        let mut placed: Vec<Instance> = Vec::new();
        let mut x = 0;
        for placement in row {
            let cell = &cells[&placement.cell];
            if let Some(previous) = placed.last() {
                let left = &edges(&cells[&previous.cell], previous.mirror)[side_index(Side::Right)];
                let right = &edges(cell, placement.mirror)[side_index(Side::Left)];
                let needed = need(left, right);
                if !allows(&needed, placement.gap) {
                    let abut = if needed.abut { ", or 0 um" } else { "" };
                    return Err(floorplan.fail(
                        &format!("row[{row_index}].{}.gap", placement.name),
                        format!(
                            "{} um beside {} is under the {} um{abut} that {} needs",
                            um(placement.gap),
                            previous.name,
                            um(needed.gap),
                            needed.rule
                        ),
                    ));
                }
            }
            x += placement.gap;
            placed.push(Instance {
                name: placement.name.clone(),
                cell: placement.cell.clone(),
                mirror: placement.mirror,
                row: row_index,
                x,
                y: 0,
                width: cell.width,
                height: cell.height,
            });
            x += cell.width;
        }
        rows.push(placed);
    }
    Ok(rows)
}

/// The pin shapes of an instance as placed, each with its net, in x order.
fn columns_of(floorplan: &Floorplan, instance: &Instance, cell: &LibraryCell) -> Vec<Column> {
    let mut found = Vec::new();
    for pin in &cell.pins {
        let name = PinName { instance: instance.name.clone(), port: pin.port.clone() };
        let Some(net) = floorplan.net_of(&name) else {
            continue;
        };
        let rect = if instance.mirror { cell.mirrored(&pin.rect) } else { pin.rect };
        let shape = rect.shift(instance.x, instance.y);
        found.push(Column::new(name, net.to_string(), floorplan.classes[net], shape));
    }
    found.sort_by_key(|column| (column.shape.x0, column.shape.y0));
    found
}

// ----------------------------------------------------------------------------
// Channels
// ----------------------------------------------------------------------------

fn star_sense(floorplan: &Floorplan, column: &Column) -> bool {
    floorplan.stars.get(&column.net).is_some_and(|star| star.sense.is(&column.pin))
}

/// Whether a column lands on a track: its net's main track, or the sense
/// track for the sense pin and the star point's column. A port that senses
/// its star leaves on the sense track, which then takes the star column only.
fn lands(floorplan: &Floorplan, points: &BTreeMap<String, usize>, index: usize, column: &Column, track: &Track) -> bool {
    track.net == column.net
        && (track.sense == star_sense(floorplan, column) || (track.sense && points.get(&column.net) == Some(&index)))
}

/// The shape of each star pin that takes the star point: the one nearest
/// the middle of its net's other columns in the row.
fn star_columns(floorplan: &Floorplan, columns: &[Column]) -> BTreeMap<String, usize> {
    let mut chosen = BTreeMap::new();
    for (net, star) in &floorplan.stars {
        let others: Vec<i64> = columns
            .iter()
            .filter(|column| &column.net == net && column.pin != star.point && !star.sense.is(&column.pin))
            .map(|column| column.centre)
            .collect();
        let middle = if others.is_empty() { 0 } else { others.iter().sum::<i64>() / others.len() as i64 };
        let best = columns
            .iter()
            .enumerate()
            .filter(|(_, column)| column.pin == star.point)
            .min_by_key(|(_, column)| ((column.centre - middle).abs(), column.centre));
        if let Some((index, _)) = best {
            chosen.insert(net.clone(), index);
        }
    }
    chosen
}

/// Columns, jogs and tracks above one row whose cells top out at `top`.
fn route_channel(floorplan: &Floorplan, row: usize, columns: Vec<Column>, top: i64) -> Result<Channel, FloorplanError> {
    let mut columns = columns;
    let count = assign_levels(&mut columns).map_err(|error| crowded(floorplan, row, error))?;

    // Jog levels, each as tall as its widest wire
    let mut levels = Vec::new();
    let mut y = top + JOG_CLEARANCE;
    for level in 0..count {
        let height = columns.iter().filter(|column| column.level == Some(level)).map(|column| column.width).max().unwrap_or(0);
        levels.push((y, height));
        y += height + MET2_SPACE;
    }
    let jog_top = levels.last().map(|(bottom, height)| bottom + height).unwrap_or(top);

    // One main track a net, wide nets nearest the cells, then the sense tracks
    let mut nets: Vec<(NetClass, i64, String)> = Vec::new();
    for column in &columns {
        if !nets.iter().any(|(_, _, net)| net == &column.net) {
            nets.push((column.class, column.centre, column.net.clone()));
        }
    }
    nets.sort_by(|a, b| b.0.cmp(&a.0).then(a.1.cmp(&b.1)));
    let mut order: Vec<(String, NetClass, bool)> = nets.iter().map(|(class, _, net)| (net.clone(), *class, false)).collect();
    for (net, star) in &floorplan.stars {
        let sensed = match &star.sense {
            Sense::Pin(pin) => columns.iter().any(|column| &column.pin == pin),
            Sense::Port => columns.iter().any(|column| column.pin == star.point),
        };
        if sensed {
            order.push((net.clone(), NetClass::Signal, true));
        }
    }
    let mut tracks = Vec::new();
    let mut y = jog_top + TRACK_CLEARANCE;
    for (net, class, sense) in order {
        let height = track_width(class);
        tracks.push(Track { net, sense, y0: y, y1: y + height, x0: i64::MAX, x1: i64::MIN });
        y += height + WIDE_SPACE;
    }
    let top = y - WIDE_SPACE + TRACK_CLEARANCE;

    // Each track spans its pads
    let points = star_columns(floorplan, &columns);
    for (index, column) in columns.iter().enumerate() {
        for track in tracks.iter_mut() {
            if lands(floorplan, &points, index, column, track) {
                track.cover(column.pad_x0() - TRACK_END, column.pad_x1() + TRACK_END);
            }
        }
    }
    Ok(Channel { columns, points, levels, tracks, top })
}

/// Met2 extensions, jogs, columns, pads and via 2 arrays of one channel.
fn draw_channel(floorplan: &Floorplan, row: usize, channel: &Channel, tops: &BTreeMap<String, i64>) -> Result<Vec<Wire>, FloorplanError> {
    let mut wires = Vec::new();
    for (index, column) in channel.columns.iter().enumerate() {
        let net = column.net.clone();
        let wire = |layer: Layer, rect: Rect| Wire { layer, rect, net: net.clone() };
        let landing: Vec<&Track> =
            channel.tracks.iter().filter(|track| lands(floorplan, &channel.points, index, column, track)).collect();
        let reach = landing.iter().map(|track| track.y1).max().expect("every column lands on its track");
        let bottom = tops[&column.pin.instance] - PIN_OVERLAP;
        match column.level {
            None => wires.push(wire(MET2, Rect::new(column.shape.x0, bottom, column.shape.x1, reach))),
            Some(level) => {
                let (y, _) = channel.levels[level];
                let (x0, x1) = column.jog_span();
                wires.push(wire(MET2, Rect::new(column.shape.x0, bottom, column.shape.x1, y + column.width)));
                wires.push(wire(MET2, Rect::new(x0, y, x1, y + column.width)));
                wires.push(wire(MET2, Rect::new(column.x0(), y, column.x1(), reach)));
            }
        }
        for track in landing {
            let pad = Rect::new(column.pad_x0(), track.y0, column.pad_x1(), track.y1);
            let cuts = via2_array(&pad);
            if cuts.len() < CURRENT_CUTS {
                return Err(floorplan.fail(&format!("row[{row}]"), format!("pin {} lands on only {} cuts", column.pin, cuts.len())));
            }
            wires.push(wire(MET2, pad));
            wires.extend(cuts.into_iter().map(|cut| wire(VIA2, cut)));
        }
    }
    check_met2(floorplan, row, &wires, &channel.columns)?;
    Ok(wires)
}

/// Every met2 shape of the channel keeps the met2 spacing from the shapes
/// of other nets. A pad that breaks it is refused with both pins named.
fn check_met2(floorplan: &Floorplan, row: usize, wires: &[Wire], columns: &[Column]) -> Result<(), FloorplanError> {
    let met2: Vec<&Wire> = wires.iter().filter(|wire| wire.layer == MET2).collect();
    let owner = |wire: &Wire| {
        columns
            .iter()
            .filter(|column| column.net == wire.net)
            .min_by_key(|column| distance(&Rect::new(column.pad_x0(), wire.rect.y0, column.pad_x1(), wire.rect.y1), &wire.rect))
            .map(|column| column.pin.to_string())
            .unwrap_or_default()
    };
    for (index, first) in met2.iter().enumerate() {
        for second in &met2[index + 1..] {
            if first.net != second.net && distance(&first.rect, &second.rect) < MET2_SPACE {
                return Err(floorplan.fail(
                    &format!("row[{row}]"),
                    format!(
                        "the pads and columns of pins {} and {} lie {} um apart, under the met2 spacing of {} um",
                        owner(first),
                        owner(second),
                        um(distance(&first.rect, &second.rect)),
                        um(MET2_SPACE)
                    ),
                ));
            }
        }
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Block
// ----------------------------------------------------------------------------

/// Lay out a checked floorplan from its cells. Nothing is written here.
pub fn build(floorplan: &Floorplan, cells: &BTreeMap<String, LibraryCell>) -> Result<Block, FloorplanError> {
    let mut rows = place_rows(floorplan, cells)?;

    // Columns of each instance stay above that instance
    let mut row_columns = Vec::new();
    for (row_index, row) in rows.iter().enumerate() {
        let mut all = Vec::new();
        for instance in row {
            let mut columns = columns_of(floorplan, instance, &cells[&instance.cell]);
            spread(&mut columns, instance.x, instance.x + instance.width).map_err(|error| crowded(floorplan, row_index, error))?;
            all.extend(columns);
        }
        row_columns.push(all);
    }

    // Rows and channels from the bottom up; each row clears the channel
    // below and every well gap to the cells of the row below
    let mut channels: Vec<Channel> = Vec::new();
    let mut base = 0;
    for row_index in 0..rows.len() {
        if row_index > 0 {
            base = channels[row_index - 1].top;
            for below in &rows[row_index - 1] {
                let top_edge = &edges(&cells[&below.cell], below.mirror)[side_index(Side::Top)];
                for above in &rows[row_index] {
                    let bottom_edge = &edges(&cells[&above.cell], above.mirror)[side_index(Side::Bottom)];
                    base = base.max(below.y + below.height + need(top_edge, bottom_edge).gap);
                }
            }
        }
        for instance in rows[row_index].iter_mut() {
            instance.y = base;
        }
        let top = base + rows[row_index].iter().map(|instance| instance.height).max().unwrap_or(0);
        let columns: Vec<Column> = row_columns[row_index]
            .iter()
            .cloned()
            .map(|mut column| {
                column.shape = column.shape.shift(0, base);
                column
            })
            .collect();
        channels.push(route_channel(floorplan, row_index, columns, top)?);
    }

    // Trunks for nets with tracks in several channels, each at an x of its own
    let mut spans: BTreeMap<String, Vec<usize>> = BTreeMap::new();
    for (index, channel) in channels.iter().enumerate() {
        for track in channel.tracks.iter().filter(|track| !track.sense) {
            spans.entry(track.net.clone()).or_default().push(index);
        }
    }
    let mut trunks: Vec<(i64, i64, String)> = Vec::new();
    for (net, list) in &spans {
        if list.len() < 2 {
            continue;
        }
        let centres: Vec<i64> = list
            .iter()
            .flat_map(|index| channels[*index].columns.iter().filter(|column| &column.net == net).map(|column| column.centre))
            .collect();
        let preferred = centres.iter().sum::<i64>() / centres.len() as i64;
        trunks.push((preferred, track_width(floorplan.classes[net]), net.clone()));
    }
    trunks.sort();
    let row_width = rows.iter().flatten().map(|instance| instance.x + instance.width).max().unwrap_or(0);
    let snap = |value: i64| value.div_euclid(crate::tiler::rules::GRID) * crate::tiler::rules::GRID;
    for index in 0..trunks.len() {
        // The first trunk keeps its tracks' ends right of the block's edge
        let least = if index == 0 { trunks[0].1 / 2 + TRACK_END } else { trunks[index - 1].0 + (trunks[index - 1].1 + trunks[index].1) / 2 + WIDE_SPACE };
        trunks[index].0 = snap(trunks[index].0.max(least));
    }
    for index in (0..trunks.len()).rev() {
        let most = if index + 1 == trunks.len() {
            row_width - trunks[index].1 / 2
        } else {
            trunks[index + 1].0 - (trunks[index + 1].1 + trunks[index].1) / 2 - WIDE_SPACE
        };
        trunks[index].0 = snap(trunks[index].0.min(most));
    }
    for pair in trunks.windows(2) {
        if pair[1].0 - pair[0].0 < (pair[0].1 + pair[1].1) / 2 + WIDE_SPACE || pair[0].0 < pair[0].1 / 2 + TRACK_END {
            return Err(floorplan.fail("row", format!("the block is too narrow for the trunks of {} and {}", pair[0].2, pair[1].2)));
        }
    }

    // Tracks reach their trunks, and each port's lowest track the left edge,
    // or its sense track where the port senses its star
    let mut wires = Vec::new();
    for (x, width, net) in &trunks {
        let (x0, x1) = (x - width / 2, x - width / 2 + width);
        let owned: Vec<&mut Track> = channels
            .iter_mut()
            .flat_map(|channel| channel.tracks.iter_mut())
            .filter(|track| &track.net == net && !track.sense)
            .collect();
        let y0 = owned.iter().map(|track| track.y0).min().expect("a trunk joins tracks");
        let y1 = owned.iter().map(|track| track.y1).max().expect("a trunk joins tracks");
        for track in owned {
            track.cover(x0 - TRACK_END, x1 + TRACK_END);
            let crossing = Rect::new(x0, track.y0, x1, track.y1);
            let cuts = via3_array(&crossing);
            if cuts.len() < CURRENT_CUTS {
                return Err(floorplan.fail("row", format!("the trunk of {net} lands on only {} cuts", cuts.len())));
            }
            wires.extend(cuts.into_iter().map(|cut| Wire { layer: VIA3, rect: cut, net: net.clone() }));
        }
        wires.push(Wire { layer: MET4, rect: Rect::new(x0, y0, x1, y1), net: net.clone() });
    }
    let mut ports = Vec::new();
    for port in &floorplan.ports {
        let sensed = floorplan.stars.get(port).is_some_and(|star| star.sense == Sense::Port);
        let track = channels
            .iter_mut()
            .flat_map(|channel| channel.tracks.iter_mut())
            .find(|track| &track.net == port && track.sense == sensed)
            .expect("every port has a pin, so a track, and a sensing port its sense track");
        track.cover(0, PORT_LENGTH);
        ports.push((port.clone(), Rect::new(0, track.y0, PORT_LENGTH, track.y1)));
    }

    // Channel metal
    let mut tops = BTreeMap::new();
    for instance in rows.iter().flatten() {
        tops.insert(instance.name.clone(), instance.y + instance.height);
    }
    let mut stars = Vec::new();
    for (row_index, channel) in channels.iter().enumerate() {
        wires.extend(draw_channel(floorplan, row_index, channel, &tops)?);
        for track in &channel.tracks {
            wires.push(Wire { layer: MET3, rect: track.rect(), net: track.net.clone() });
        }
        for (net, index) in &channel.points {
            let (net, column) = (net.clone(), &channel.columns[*index]);
            let main = channel.tracks.iter().find(|track| track.net == net && !track.sense).expect("a star has a main track");
            stars.push(StarPoint { net, pin: column.pin.clone(), x: column.centre, y: (main.y0 + main.y1) / 2 });
        }
    }

    // Nothing is drawn left of the block's edge, where its LEF begins
    // (design review finding 50)
    if let Some(wire) = wires.iter().filter(|wire| wire.rect.x0 < 0).min_by_key(|wire| wire.rect.x0) {
        return Err(floorplan.fail(
            "row",
            format!(
                "wiring of {} on layer {}/{} begins at x = {} um, outside the block; move the first cell of its row right",
                wire.net,
                wire.layer.number,
                wire.layer.datatype,
                um(wire.rect.x0)
            ),
        ));
    }

    let width = wires.iter().map(|wire| wire.rect.x1).chain([row_width]).max().unwrap_or(0);
    let height = channels.last().map(|channel| channel.top).unwrap_or(0);
    Ok(Block { name: floorplan.name.clone(), width, height, instances: rows.into_iter().flatten().collect(), wires, ports, stars })
}

/// The nets of every instance port, checked against the cells' own port lists.
pub fn check_connections(floorplan: &Floorplan, cells: &BTreeMap<String, LibraryCell>) -> Result<(), FloorplanError> {
    for (_, placement) in floorplan.placements() {
        let cell = &cells[&placement.cell];
        let connections = &floorplan.nets[&placement.name];
        for port in connections.keys() {
            if !cell.ports.contains(port) {
                return Err(floorplan.fail(
                    &format!("nets.{}.{port}", placement.name),
                    format!("cell {} has no port {port}", cell.name),
                ));
            }
        }
        for (port, connection) in connections {
            let open = crate::assembly::floorplan::open_net(&placement.name, port);
            if *connection == Connection::Open && floorplan.classes.contains_key(&open) {
                return Err(floorplan.fail(
                    &format!("nets.{}.{port}", placement.name),
                    format!("net `{open}` is the name the open port takes"),
                ));
            }
        }
        for port in &cell.ports {
            if !connections.contains_key(port) {
                return Err(floorplan.fail(
                    &format!("nets.{}", placement.name),
                    format!("port {port} of cell {} has no net; a port left open is written `{port} = \"open\"`", cell.name),
                ));
            }
        }
    }
    Ok(())
}
