//! The differential slice: `cells_per_side` unit cells a side in one row,
//! P side first, the N side abutted to its right. Top plates of a side are
//! joined on TopMetal1; the VDD and VSS rails of the units abut and are
//! joined again by full-width rails; each unit's gates are brought out as
//! separate pins. Positions come from the placement helpers and the units'
//! pins, not from coordinates computed here.

use std::sync::Arc;

use crate::block::{Block, Direction, Instance, Use};
use crate::layers::Layer;
use crate::params::ValidParams;
use crate::place::{self, Conns, Grid};
use crate::route;

use super::SIDES;

/// Connections of the unit cell `i` of a side.
fn unit_conns(side: &str, i: usize) -> Conns {
    vec![
        ("GP".into(), format!("GP_{side}{i}")),
        ("GN".into(), format!("GN_{side}{i}")),
        ("TOP".into(), format!("TOP_{side}")),
        ("VDD".into(), "VDD".into()),
        ("VSS".into(), "VSS".into()),
    ]
}

/// Build the slice from the library's unit cell.
pub fn slice_cell(p: &ValidParams, unit: &Arc<Block>) -> Result<Block, String> {
    let n = p.cells_per_side as usize;
    let mut b = Block::new(&p.top_name);

    // one row of n units a side; the N row abuts the P row on its right
    let mut sides: Vec<Vec<Instance>> = Vec::new();
    for (side, _) in SIDES {
        let mut row = place::array(
            unit,
            &Grid::abutted(unit, 1, n),
            |_, i| format!("X{side}{i}"),
            |_, i| unit_conns(side, i),
        )?;
        if let Some(prev) = sides.last() {
            place::group_right_of(&mut row, place::outline(prev).ok_or("empty row")?)?;
        }
        sides.push(row);
    }
    let all: Vec<Instance> = sides.iter().flatten().cloned().collect();
    let outline = place::outline(&all).ok_or("slice with no unit cells")?;
    b.size = (outline.w(), outline.h());
    b.add_instances(all.iter().cloned())?;

    // top plates of a side joined on TopMetal1
    let mut tops = Vec::new();
    for ((side, _), row) in SIDES.iter().zip(&sides) {
        let pins = [row[0].pin("TOP")?.1, row[n - 1].pin("TOP")?.1];
        let s = route::span(Layer::TopMetal1, &pins, &format!("TOP_{side}"))?;
        tops.push(s.clone());
        b.add_shapes([s]);
    }
    // rails across the whole row, over the units' abutted rails
    let mut rails = Vec::new();
    for net in ["VDD", "VSS"] {
        let (layer, _) = all[0].pin(net)?;
        let pins = [all[0].pin(net)?.1, all[all.len() - 1].pin(net)?.1];
        let s = route::span(layer, &pins, net)?;
        rails.push(s.clone());
        b.add_shapes([s]);
    }

    // ports, in contract order
    for s in &tops {
        b.add_port(s.net.as_deref().unwrap(), Direction::Output, Use::Signal, s.layer, s.rect);
    }
    for (s, use_) in rails.iter().zip([Use::Power, Use::Ground]) {
        b.add_port(s.net.as_deref().unwrap(), Direction::Inout, use_, s.layer, s.rect);
    }
    for ((side, _), row) in SIDES.iter().zip(&sides) {
        for gate in ["GP", "GN"] {
            for (i, inst) in row.iter().enumerate() {
                let (layer, r) = inst.pin(gate)?;
                let net = format!("{gate}_{side}{i}");
                b.draw_net(layer, r, &net);
                b.add_port(&net, Direction::Input, Use::Signal, layer, r);
            }
        }
    }
    b.params = vec![
        ("cells_per_side".into(), n.to_string()),
        ("unit".into(), unit.name.clone()),
        ("size_nm".into(), format!("{} x {}", b.size.0, b.size.1)),
    ];
    Ok(b)
}
