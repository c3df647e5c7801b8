* made-up standard cell
